#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class CopyError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def kit_device(first):
    code = first.split(";")[0].split("$")[0].split()
    if not code or not code[0].lower().startswith("x"):
        return False
    return any(word in KIT_DEVICES for word in code[1:])


def switch_off(group):
    # mm_ok=0 goes on the last line, ahead of any trailing comment
    last = group[-1]
    cut = min((last.find(mark) for mark in (";", " $") if mark in last), default=len(last))
    group[-1] = last[:cut].rstrip() + " mm_ok=0" + (" " + last[cut:].lstrip() if cut < len(last) else "")
    return group


def copy_block(text, keep_block, keep_devices):
    out, block, kept = [], None, 0
    for group in logical_lines(text):
        first = group[0]
        opening = SUBCKT.match(first)
        if opening:
            if block is not None:
                raise CopyError(f".subckt {opening.group(1)} inside .subckt {block}")
            block = opening.group(1)
        elif ENDS.match(first):
            if block is None:
                raise CopyError(".ends without .subckt")
            block = None
        elif kit_device(first):
            name = first.split()[0].lower()
            keep = block == keep_block and (not keep_devices or name in keep_devices)
            if keep:
                kept += 1
            else:
                group = switch_off(group)
        out.extend(group)
    if block is not None:
        raise CopyError(f".subckt {block} has no .ends")
    return "\n".join(out) + "\n", kept


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy the circuit folder with mismatch switched off everywhere but one block.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("block", help="subcircuit that keeps its mismatch")
    parser.add_argument("devices", nargs="*", help="only these instances of it keep their mismatch")
    arguments = parser.parse_args(argv)

    files = sorted(arguments.source.glob("*.spice"))
    if not files:
        print(f"mismatch_only.py: no .spice files in {arguments.source}", file=sys.stderr)
        return 1
    arguments.target.mkdir(parents=True, exist_ok=True)
    devices = {name.lower() for name in arguments.devices}
    total = 0
    for path in files:
        try:
            text, kept = copy_block(path.read_text(), arguments.block, devices)
        except (CopyError, UnicodeDecodeError) as error:
            print(f"mismatch_only.py: {path.name}: {error}", file=sys.stderr)
            return 1
        (arguments.target / path.name).write_text(text)
        total += kept
    if total == 0:
        print(f"mismatch_only.py: no kit device of {arguments.block} {' '.join(arguments.devices)} kept",
              file=sys.stderr)
        return 1
    print(f"{total} devices of {arguments.block} keep their mismatch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
