#!/usr/bin/env python3
import argparse
import math
import re
import shlex
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
TOLERANCE = 0.01


class RegroupError(Exception):
    pass


@dataclass
class Finger:
    model: str
    l: float  # um
    w: float  # um
    gate: str
    bulk: str
    terminals: list  # [(net, area um2, perimeter um)], two for a transistor, one for a capacitor
    x: float
    y: float


@dataclass
class Unit:
    fingers: list

    @property
    def count(self):
        return len(self.fingers)

    @property
    def w(self):
        return sum(finger.w for finger in self.fingers)

    @property
    def place(self):
        return min((finger.y, finger.x) for finger in self.fingers)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int = 1
    units: list = field(default_factory=list)

    @property
    def is_capacitor(self):
        return len(self.nets) == 2


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise RegroupError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def key(net):
    return net.lower()


# magic's .ext

def read_ext(text):
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not scale:
        raise RegroupError("the .ext file has no scale line")
    unit = float(scale[1]) * 0.01  # centimicrons
    aliases = [(a, b) for a, b in re.findall(r'^equiv\s+"([^"]+)"\s+"([^"]+)"', text, re.M)]
    fingers = []
    for line in re.findall(r"^device\s.*$", text, re.M):
        try:
            fingers.append(_ext_device(shlex.split(line), unit))
        except (ValueError, IndexError, RegroupError) as error:
            raise RegroupError(f"cannot read the .ext line '{line[:80]}': {error}") from None
    if not fingers:
        raise RegroupError("the .ext file holds no device")
    return fingers, aliases


def _ext_device(words, unit):
    kind, model = words[1], words[2]
    if kind not in ("msubckt", "csubckt"):
        raise RegroupError(f"device kind {kind} is not handled")
    x1, y1, x2, y2 = (int(word) for word in words[3:7])
    rest = words[7:]
    values = {}
    while rest and "=" in rest[0]:
        name, value = rest.pop(0).split("=", 1)
        values[name.lower()] = int(value) * unit
    bulk, gate = rest[0], rest[1]
    terminals = []
    for n in range(4, len(rest), 3):
        net, attributes = rest[n], rest[n + 2]
        area, perimeter = (int(part) for part in attributes.split(",")) if "," in attributes else (0, 0)
        terminals.append((net, area * unit * unit, perimeter * unit))
    expected = 1 if kind == "csubckt" else 2
    if len(terminals) != expected or len(rest) != 4 + 3 * expected or "w" not in values or "l" not in values:
        raise RegroupError(f"expected {expected} terminals with w and l")
    return Finger(model, values["l"], values["w"], gate, bulk, terminals,
                  (x1 + x2) / 2 * unit, (y1 + y2) / 2 * unit)


# ext2spice output: ports and capacitors

def read_spice(text):
    lines = _joined(text)
    top = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if not top:
        raise RegroupError("the extracted netlist has no .subckt line")
    capacitors = []
    for line in lines:
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3])))
    return top[2:], capacitors


def _joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


# the schematic

def read_schematic(text, cell):
    lines, inside, ports, devices = _joined(text), False, None, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and key(words[1]) == key(cell):
            inside, ports = True, words[2:]
        elif head.startswith(".ends") and inside:
            break
        elif inside and head.startswith("x"):
            plain = [word for word in words if "=" not in word]
            values = {name.lower(): value for name, value in (word.split("=", 1) for word in words if "=" in word)}
            if "m" in values:
                raise RegroupError(f"{words[0]} uses m, which shares one mismatch draw among its copies")
            nets, model = plain[1:-1], plain[-1]
            if len(nets) not in (2, 4) or "w" not in values or "l" not in values:
                raise RegroupError(f"cannot read the schematic line '{line[:80]}'")
            devices.append(Device(words[0], model, nets, number(values["w"]) * 1e6, number(values["l"]) * 1e6,
                                  int(number(values.get("ng", "1")))))
    if ports is None:
        raise RegroupError(f"the schematic has no .subckt {cell}")
    if not devices:
        raise RegroupError(f"the schematic of {cell} holds no device")
    return ports, devices


# diffusion strips

def read_strips(text):
    strips = []
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            try:
                values = [float(word) for word in line.split()]
            except ValueError:
                values = []
            if len(values) != 4:
                raise RegroupError(f"a strip needs four coordinates: '{line}'")
            strips.append(tuple(values))
    return strips


def gds_strips(path, cell):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise RegroupError(f"{path} has no cell {cell}")
    top = layout.cell(cell)
    active = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    return [tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox() for polygon in active.each())]


# grouping

class Nets:
    def __init__(self, aliases, ports):
        self.parent = {}
        for a, b in aliases:
            self.parent[self.find(key(a))] = self.find(key(b))
        self.ports = {key(port): port for port in ports}
        self.names = {}

    def find(self, net):
        net = key(net)
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def __call__(self, net):
        root = self.find(net)
        if root in self.names:
            return self.names[root]
        members = [name for name in [*self.parent, root] if self.find(name) == root]
        chosen = next((self.ports[name] for name in members if name in self.ports), None)
        self.names[root] = chosen or min(members)
        return self.names[root]


def units_of(fingers, strips):
    """Fingers on one diffusion strip and on the same nets make a unit; a capacitor is a unit of its own."""
    groups = defaultdict(list)
    for finger in fingers:
        if len(finger.terminals) == 1:
            groups["cap", id(finger)].append(finger)
            continue
        inside = [n for n, (x1, y1, x2, y2) in enumerate(strips) if x1 <= finger.x <= x2 and y1 <= finger.y <= y2]
        if len(inside) != 1:
            raise RegroupError(f"the {finger.model} gate at ({finger.x:.3f}, {finger.y:.3f}) um lies on {len(inside)} diffusion strips")
        groups[inside[0], signature(finger)].append(finger)
    units = [Unit(sorted(group, key=lambda finger: (finger.y, finger.x))) for group in groups.values()]
    return sorted(units, key=lambda unit: unit.place)


def signature(finger):
    nets = [key(net) for net, *_ in finger.terminals]
    if len(nets) == 1:
        return finger.model.lower(), round(finger.l, 3), round(finger.w, 3), key(finger.gate), nets[0]
    return finger.model.lower(), round(finger.l, 3), key(finger.gate), key(finger.bulk), frozenset(nets)


def is_dummy(finger):
    nets = [finger.gate, *(net for net, *_ in finger.terminals)] + ([finger.bulk] if len(finger.terminals) == 2 else [])
    return len({key(net) for net in nets}) == 1


def _bindings(device, unit, mapping, image):
    """Ways in which the unit's nets can stand for the device's nets that are not yet known."""
    finger = unit.fingers[0]
    if finger.model.lower() != device.model.lower() or not math.isclose(finger.l, device.l, rel_tol=TOLERANCE):
        return []
    drawn = [net for net, *_ in finger.terminals]
    if device.is_capacitor:
        if len(drawn) != 1:
            return []
        orders = [[(device.nets[0], finger.gate), (device.nets[1], drawn[0])]]
    else:
        if len(drawn) != 2:
            return []
        d, g, s, b = device.nets
        orders = [[(g, finger.gate), (b, finger.bulk), (d, drawn[0]), (s, drawn[1])],
                  [(g, finger.gate), (b, finger.bulk), (d, drawn[1]), (s, drawn[0])]]
    found = []
    for pairs in orders:
        new, ok = {}, True
        for wanted, net in pairs:
            wanted, net = key(wanted), key(net)
            if wanted in mapping:
                ok &= mapping[wanted] == net
            elif new.setdefault(wanted, net) != net or net in image and image[net] != wanted:
                ok = False
        if ok and len(set(new.values())) == len(new):
            found.append(frozenset(new.items()))
    return found


def match_nets(devices, units, ports):
    """Schematic net: drawn net, spread from the ports through every device whose remaining nets follow in one way only."""
    drawn = {key(net) for unit in units for finger in unit.fingers for net in [finger.gate, finger.bulk, *(net for net, *_ in finger.terminals)]}
    mapping = {}
    for port in ports:
        if key(port) not in drawn:
            raise RegroupError(f"the port {port} reaches no drawn device")
        mapping[key(port)] = key(port)
    changed = True
    while changed:
        changed = False
        image = {net: wanted for wanted, net in mapping.items()}
        for device in devices:
            if all(key(net) in mapping for net in device.nets):
                continue
            ways = {way for unit in units for way in _bindings(device, unit, mapping, image)}
            if not ways:
                raise RegroupError(f"no drawn device can be {device.name}")
            if len(ways) == 1:
                mapping.update(dict(next(iter(ways))))
                image = {net: wanted for wanted, net in mapping.items()}
                changed = True
    unknown = sorted({net for device in devices for net in device.nets if key(net) not in mapping})
    if unknown:
        raise RegroupError(f"the drawn nets of {', '.join(unknown)} can't be told apart")
    return mapping


def parallel_key(device, mapping):
    nets = [mapping[key(net)] for net in device.nets]
    if device.is_capacitor:
        return device.model.lower(), round(device.l, 3), round(device.w, 3), nets[0], nets[1]
    return device.model.lower(), round(device.l, 3), nets[1], nets[3], frozenset((nets[0], nets[2]))


def share(devices, units):
    """Whole units into each device of one parallel set, in the schematic's order; every unit is used once."""
    units = sorted(units, key=lambda unit: unit.place)
    names = ", ".join(device.name for device in devices)
    drawn, wanted = sum(unit.count for unit in units), sum(device.ng for device in devices)
    if drawn != wanted:
        raise RegroupError(f"{names} have {wanted} fingers in the schematic and {drawn} in the layout")
    largest = max(device.ng for device in devices)
    for unit in units:
        if unit.count > largest:
            raise RegroupError(f"the unit at ({unit.place[1]:.3f}, {unit.place[0]:.3f}) um has {unit.count} fingers, "
                               f"more than {names} ({largest})")
    failed = set()

    def size(unit):
        return unit.count, round(unit.w, 3)

    def pick(device, free, start, fingers):
        if fingers == device.ng:
            yield []
            return
        skipped = None
        for n in range(start, len(free)):
            unit = free[n]
            if size(unit) == skipped or fingers + unit.count > device.ng:
                continue
            for more in pick(device, free, n + 1, fingers + unit.count):
                yield [unit, *more]
            skipped = size(unit)

    def fill(index, free):
        if index == len(devices):
            return [] if not free else None
        state = index, tuple(sorted(map(size, free)))
        if state in failed:
            return None
        device = devices[index]
        for chosen in pick(device, free, 0, 0):
            if not math.isclose(sum(unit.w for unit in chosen), device.w, rel_tol=TOLERANCE):
                continue
            rest = fill(index + 1, [unit for unit in free if all(unit is not other for other in chosen)])
            if rest is not None:
                return [chosen, *rest]
        failed.add(state)
        return None

    found = fill(0, units)
    if found is None:
        drawn = ", ".join(f"{unit.count} x {unit.w / unit.count:g} um" for unit in units)
        wanted = ", ".join(f"{device.name} {device.ng} x {device.w / device.ng:g} um" for device in devices)
        raise RegroupError(f"the units ({drawn}) can't be shared out as {wanted}")
    for device, chosen in zip(devices, found):
        device.units = chosen


def regroup(fingers, aliases, strips, ports, capacitors, devices):
    nets = Nets(aliases, ports)
    for finger in fingers:
        finger.gate, finger.bulk = nets(finger.gate), nets(finger.bulk)
        finger.terminals = [(nets(net), area, perimeter) for net, area, perimeter in finger.terminals]
    kept = [finger for finger in fingers if not is_dummy(finger)]
    units = units_of(kept, strips)
    mapping = match_nets(devices, units, ports)

    sets, drawn = defaultdict(list), defaultdict(list)
    for device in devices:
        sets[parallel_key(device, mapping)].append(device)
    for unit in units:
        drawn[signature(unit.fingers[0])].append(unit)
    for wanted in sets:
        if wanted not in drawn:
            raise RegroupError(f"no drawn device is like {', '.join(device.name for device in sets[wanted])}")
    for found in drawn:
        if found not in sets:
            unit = drawn[found][0]
            raise RegroupError(f"the {unit.fingers[0].model} at ({unit.place[1]:.3f}, {unit.place[0]:.3f}) um "
                               f"is in no parallel set of the schematic")
    for wanted, members in sets.items():
        share(members, drawn[wanted])

    named = {net: wanted for wanted, net in mapping.items()}
    spelled = {key(net): net for device in devices for net in device.nets} | {key(port): port for port in ports}
    taken = set(spelled)

    def name(net):
        net = key(nets(net))
        if net in named:
            return spelled[named[net]]
        if net not in spelled:
            word = re.sub(r"\W+", "_", net).strip("_") or "n"
            while key(word) in taken:
                word += "_"
            spelled[net] = word
            taken.add(key(word))
        return spelled[net]

    lines = [device_line(device, mapping, name) for device in devices]
    walls = sorted((*sorted((name(a), name(b))), farads) for a, b, farads in capacitors if farads and key(nets(a)) != key(nets(b)))
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(walls)]

    # ngspice needs a DC path from metal that reaches no device
    used = {name(net) for net in mapping.values()}
    loose = sorted({net for a, b, _ in walls for net in (a, b)} - used)
    lines += [f"Rfloat{n} {net} 0 1e15" for n, net in enumerate(loose)]
    return lines


def device_line(device, mapping, name):
    fingers = [finger for unit in device.units for finger in unit.fingers]
    w, l = sum(finger.w for finger in fingers), fingers[0].l
    if device.is_capacitor:
        plus, minus = (name(mapping[key(net)]) for net in device.nets)
        return f"{device.name} {plus} {minus} {device.model} w={w:.6g}u l={l:.6g}u"
    d, g, s, b = (mapping[key(net)] for net in device.nets)
    sums = {d: [0.0, 0.0], s: [0.0, 0.0]}
    for finger in fingers:
        for net, area, perimeter in finger.terminals:
            sums[key(net)][0] += area
            sums[key(net)][1] += perimeter
    return (f"{device.name} {name(d)} {name(g)} {name(s)} {name(b)} {device.model} w={w:.6g}u l={l:.6g}u ng={len(fingers)} "
            f"ad={sums[d][0]:.6g}p as={sums[s][0]:.6g}p pd={sums[d][1]:.6g}u ps={sums[s][1]:.6g}u pre_layout=0")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Regroup the fingers of a flat Magic extraction into the schematic's devices.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ext", required=True, help="Magic's .ext file of the flattened cell")
    parser.add_argument("--spice", required=True, help="ext2spice's netlist of the same extraction")
    parser.add_argument("--schematic", required=True)
    strips = parser.add_mutually_exclusive_group(required=True)
    strips.add_argument("--gds", help="the drawn cell, for its diffusion strips")
    strips.add_argument("--strips", help="diffusion strips as text, x1 y1 x2 y2 in um a line")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        fingers, aliases = read_ext(Path(args.ext).read_text())
        spice_ports, capacitors = read_spice(Path(args.spice).read_text())
        ports, devices = read_schematic(Path(args.schematic).read_text(), args.cell)
        missing = {key(port) for port in ports} - {key(port) for port in spice_ports}
        if missing:
            raise RegroupError(f"the extraction lacks the ports {' '.join(sorted(missing))}")
        drawn = gds_strips(args.gds, args.cell) if args.gds else read_strips(Path(args.strips).read_text())
        lines = regroup(fingers, aliases, drawn, ports, capacitors, devices)
    except (OSError, RegroupError) as error:
        print(f"regroup.py: {error}", file=sys.stderr)
        return 1
    source = args.gds or args.strips
    text = "\n".join([f"* {args.cell}, regrouped by scripts/regroup.py from {args.ext} and {source}",
                      f".subckt {args.cell} {' '.join(ports)}", *lines, f".ends {args.cell}", ""])
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"{args.cell}: {len(devices)} devices from {len(fingers)} fingers, {len(capacitors)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
