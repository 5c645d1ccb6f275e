import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from post import MeasurementError  # noqa: E402

SIZE = (6.0, 3.5)
DPI = 100
MAX_BYTES = 100_000
DRAWN = ("ota", "cmfb")
RUN_LINE = re.compile(r"^\* run at (\w+), (-?[\d.]+) V, (-?[\d.]+) C\b")

# signoff names a run folder by its corner, with the --at or row settings appended
AT_SUFFIX = re.compile(r"_(temp|vdd|dvdd|gain|cds|sar)_.*$")


class Run:
    def __init__(self, folder, corner, process, vdd, temp, extracted):
        self.folder = folder
        self.corner = corner
        self.process = process
        self.vdd = vdd
        self.temp = temp
        self.extracted = extracted

    @property
    def label(self):
        return f"{self.corner} ({self.vdd:g} V, {self.temp:g} C)"


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")

    deck = folder / "run.sp"
    try:
        first = deck.read_text().splitlines()[:1]
    except OSError as error:
        raise MeasurementError(f"{deck}: cannot read ({error})") from None
    match = RUN_LINE.match(first[0]) if first else None
    if not match:
        raise MeasurementError(f"{deck}: first line does not name the corner ('* run at ...')")

    cells = folder / "cells.spice"
    try:
        lines = [line.strip().lower() for line in cells.read_text().splitlines()]
    except OSError as error:
        raise MeasurementError(f"{cells}: cannot read ({error})") from None
    extracted = []
    for cell in DRAWN:
        # signoff heads a cell from Magic's extraction or from the project's own (regrouped) one
        if f"* {cell}, extracted by magic" in lines or f"* {cell}, extracted by the project" in lines:
            extracted.append(cell)
        elif f"* {cell}" not in lines:
            raise MeasurementError(f"{cells}: no {cell} cell")

    corner = AT_SUFFIX.sub("", folder.name)
    return Run(folder, corner, match.group(1), float(match.group(2)), float(match.group(3)),
               tuple(extracted))


def netlist_label(runs):
    kinds = {run.extracted for run in runs}
    if len(kinds) != 1:
        raise MeasurementError("the runs do not share one netlist (extracted and schematic mixed)")
    extracted = kinds.pop()
    if extracted == DRAWN:
        return "extracted OTA and CMFB"
    if not extracted:
        return "schematic"
    schematic = [cell for cell in DRAWN if cell not in extracted]
    return f"extracted {' and '.join(extracted).upper()}, schematic {' and '.join(schematic).upper()}"


def corner_names(runs):
    names = [run.corner for run in runs]
    if len(names) == 1:
        return names[0]
    return ", ".join(names[:-1]) + " and " + names[-1]


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(lw=0.3)
    axes.tick_params(labelsize=8)
    return figure, axes


def save(figure, axes, title, output):
    axes.set_title(title, fontsize=8.5)
    figure.tight_layout()
    output = Path(output)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    size = output.stat().st_size
    if size > MAX_BYTES:
        raise MeasurementError(f"{output}: {size} bytes, more than {MAX_BYTES}")


def run_main(name, body, argv):
    try:
        body(argv)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
