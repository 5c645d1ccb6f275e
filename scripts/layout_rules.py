import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# gds layers, as in the kit's klayout drc deck
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0
NO_TIE_UM = 1e6
CIRCLE_POINTS = 256

# rule, layer, space, wider than, run longer than, class of the smallest-space figure
# TM2.bR is a recommended rule in the kit's deck, which also leaves out lines under IND (27/0);
# here it is a plain rule on every TopMetal2 line
WIDE_RULES = (
    [("M1.e", "metal1", 0.22, 0.30, 1.0, "metal1_wide")]
    + [(f"M{n}.e", f"metal{n}", 0.24, 0.39, 1.0, "metal2_to_5_wide") for n in range(2, 6)]
    + [(f"M{n}.f", f"metal{n}", 0.60, 10.0, 10.0, "very_wide") for n in range(1, 6)]
    + [("TM2.bR", "topmetal2", 5.0, 5.0, 50.0, "topmetal2_wide")]
)

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def load_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def circle(radius):
    # vertices on the circle, so the polygon lies inside it and distances come out high, never low
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def tie_distance(layout, top, name):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)

    # derivations of ihp-sg13g2.drc
    pwell = (db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK)
             - region(layout, top, NWELL) - (digisub - digisub.sized(-1)))
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    if nactiv.is_empty():
        raise LayoutError(f"{name}: no N+ active area at all, LU.b has nothing to measure")
    if nact_fet.is_empty():
        raise LayoutError(f"{name}: no N+ active outside NWell, LU.b has nothing to measure")
    if ptap.is_empty():
        print(f"LU.b {name}: N+ active outside NWell and no substrate tie at all", file=sys.stderr)
        return NO_TIE_UM

    # the kit's LU.b flags only N+ shapes that touch no tie grown by 20 um, but here every
    # point must be within reach, so the distance is bisected on ties grown by a circle
    bbox = (nact_fet + ptap).bbox()
    low, high = 0, math.ceil(1.01 * math.hypot(bbox.width(), bbox.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nact_fet - ptap.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    distance = high * dbu

    if distance > TIE_REACH_UM:
        far = (nact_fet - ptap.minkowski_sum(circle(low))).bbox().center()
        print(f"LU.b {name}: N+ at ({far.x * dbu:.3f}, {far.y * dbu:.3f}) um is "
              f"{distance:.3f} um from the nearest substrate tie", file=sys.stderr)
    return distance


def wide_spaces(layout, top, name):
    dbu = layout.dbu
    violations = 0
    smallest = {}
    for rule, layer, space, width, run, group in WIDE_RULES:
        metal = region(layout, top, METALS[layer])
        if metal.is_empty():
            continue
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # shielding stays off because with it on, as in the kit's deck, a gap between two
        # lines that are both wide goes unseen, the wide line's own edge hiding the metal edge;
        # such a gap then shows up twice and is counted once
        # smallest space searched up to twice the rule
        reach = round(2 * space / dbu)
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        gaps = {}
        for pair in pairs.each():
            gaps[(pair.bbox().to_s(), pair.distance())] = pair
        for pair in gaps.values():
            gap = pair.distance() * dbu
            smallest[group] = min(gap, smallest.get(group, gap))
            if pair.distance() < round(space / dbu):
                violations += 1
                center = pair.bbox().center()
                print(f"{rule} {name}: {layer} at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um, "
                      f"space {gap:.3f} um below {space} um", file=sys.stderr)
    return violations, smallest


def check_netlist(path, tops):
    # signoff voids a command bench that never reads its netlist; reading it here also makes
    # sure that the bench's cell is one of the layouts measured
    text = Path(path).read_text(errors="replace")
    subcircuits = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    if not {name.lower() for name in subcircuits} & {top.name.lower() for top in tops}:
        names = ", ".join(sorted(subcircuits)) or "none"
        raise LayoutError(f"{path}: no top cell of the layouts is a subcircuit here ({names})")


def figure_name(path):
    return re.sub(r"\W+", "_", Path(path).stem).strip("_").lower()


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-line space rules of IHP SG13G2")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--check", choices=["all", "latchup", "wide"], default="all")
    args = parser.parse_args(argv)

    try:
        layouts = [(figure_name(path), *load_top(path)) for path in args.gds]
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], [top for _, _, top in layouts])
        figures = {}
        worst_distance = 0.0
        total_violations = 0
        smallest = {}
        for name, layout, top in layouts:
            if args.check in ("all", "latchup"):
                distance = tie_distance(layout, top, name)
                figures[f"{name}_tie_distance_um"] = distance
                worst_distance = max(worst_distance, distance)
            if args.check in ("all", "wide"):
                violations, spaces = wide_spaces(layout, top, name)
                figures[f"{name}_wide_space_violations"] = violations
                total_violations += violations
                for group, gap in spaces.items():
                    smallest[group] = min(gap, smallest.get(group, gap))
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    if args.check in ("all", "latchup"):
        figures["tie_distance_um"] = worst_distance
    if args.check in ("all", "wide"):
        figures["wide_space_violations"] = total_violations
        for group, gap in sorted(smallest.items()):
            figures[f"{group}_space_um"] = gap
    for key, value in figures.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
