"""Types out the two decks whose input sources are long regular PWLs: inl.sp and testmode.sp."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LEVELS = [-0.6 + 0.075 * k for k in range(17)]

# each phase 2 starts from the reset, so two cycles of operation reach the held level
SETTLE_CYCLES = 2
READ_CYCLES = 4
PERIOD = 500


def wrap(points, width=90):
    lines, line = [], ""
    for point in points:
        if line and len(line) + len(point) + 1 > width:
            lines.append(line)
            line = point
        else:
            line = f"{line} {point}".strip()
    lines.append(line)
    return "\n+ ".join(lines)


def staircase(sign):
    points = [f"0 {1.2 + sign * LEVELS[0] / 2:.4f}"]
    for k in range(1, len(LEVELS)):
        change = 300 + 500 * (k - 1)
        points.append(f"{change}n {1.2 + sign * LEVELS[k - 1] / 2:.4f}")
        points.append(f"{change + 1}n {1.2 + sign * LEVELS[k] / 2:.4f}")
    return wrap(points)


def inl_deck():
    measures = "\n".join(f"meas tran vod{k} find vod at={445.5 + 500 * k:g}n" for k in range(17))
    rows = "\n".join(f'echo "{LEVELS[k]:.4f} $&vod{k}" >> inl.dat' for k in range(17))
    return f"""anafold inl: 17-level staircase over the 2.4 Vpp differential output
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

* -0.6 V to +0.6 V differential in 75 mV steps, one level a cycle, changed during phase 2
vinp INP0 0 PWL({staircase(1)})
vinn INN0 0 PWL({staircase(-1)})

vphi1 PHI1S 0 PULSE({{dvdd}} 0 240n 1n 1n 254n 500n)
vphi2 PHI2S 0 PULSE(0 {{dvdd}} 245n 1n 1n 244n 500n)
vcfg0 CFG0S 0 0
vcfg1 CFG1S 0 0
vtsel0 TSEL0S 0 0
vtsel1 TSEL1S 0 0
vhold HOLDS 0 0

.control
set num_threads=1
op
let vb_start = v(xdut.vb)
alterparam vcmfb_start = $&vb_start
reset
save v(OUTP) v(OUTN)
tran 1n 8.5u
let vod = v(OUTP) - v(OUTN)
{measures}
echo "vid vod" > inl.dat
{rows}
.endc
.end
"""


def logic_pwl(events, initial):
    level = "{dvdd}"
    points = [f"0 {level if initial else '0'}"]
    current = initial
    for time, value in events:
        if value == current:
            continue
        points.append(f"{time}n {level if current else '0'}")
        points.append(f"{time + 1}n {level if value else '0'}")
        current = value
    return wrap(points, 80)


def testmode_deck():
    # each configuration starts at a PHI2 rising edge: SETTLE_CYCLES of operation, then HOLD
    # with OUTP and then OUTN on the test pin for READ_CYCLES each
    length = (SETTLE_CYCLES + 2 * READ_CYCLES) * PERIOD
    starts = [245 + index * length for index in range(3)]
    codes = [(0, 1), (1, 0), (1, 1)]
    cfg0, cfg1, hold, tsel0, tsel1, reads = [], [], [], [], [], []
    for index, start in enumerate(starts):
        high, low = codes[index]
        if index:
            cfg0.append((start, low))
            cfg1.append((start, high))
        held = start + SETTLE_CYCLES * PERIOD
        read = READ_CYCLES * PERIOD
        hold += [(held, 1), (held + 2 * read, 0)]
        tsel0 += [(held, 1), (held + read, 0)]
        tsel1 += [(held + read, 1), (held + 2 * read, 0)]
        reads += [(held + read - 5, "p", index), (held + 2 * read - 5, "n", index)]
    measures = "\n".join(
        f"meas tran tout_{side}{index} find v(TOUT) at={time}n\n"
        f"meas tran out_{side}{index} find v(OUT{side.upper()}) at={time}n\n"
        f"meas tran voc_{side}{index} find voc at={time}n"
        for time, side, index in reads)
    return f"""anafold testmode: the three test configurations read on the test pin, driven by the testbench
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

vinp INP0 0 1.2
vinn INN0 0 1.2

vphi1 PHI1S 0 PULSE({{dvdd}} 0 240n 1n 1n 254n 500n)
vphi2 PHI2S 0 PULSE(0 {{dvdd}} 245n 1n 1n 244n 500n)

* inputs shorted, then the positive and the negative reference step; in each, {SETTLE_CYCLES} cycles of
* operation, then HOLD with OUTP and OUTN on the test pin for {READ_CYCLES} cycles each; every
* change is made at a PHI2 rising edge, as the sequencer does
vcfg0 CFG0S 0 PWL({logic_pwl(cfg0, 1)})
vcfg1 CFG1S 0 PWL({logic_pwl(cfg1, 0)})
vhold HOLDS 0 PWL({logic_pwl(hold, 0)})
vtsel0 TSEL0S 0 PWL({logic_pwl(tsel0, 0)})
vtsel1 TSEL1S 0 PWL({logic_pwl(tsel1, 0)})

* tester load
ctout TOUT 0 20p
rtout TOUT 0 1meg

.control
set num_threads=1
op
let vb_start = v(xdut.vb)
alterparam vcmfb_start = $&vb_start
reset
save v(OUTP) v(OUTN) v(TOUT) v(VCMO0)
tran 2n {starts[-1] + length + 55}n
let voc = (v(OUTP) + v(OUTN))/2

* each reading at the end of its window, beside the output it should show
{measures}

* common mode from the two readings with inputs shorted, against the internal one
let cm_error_mv = 1e3*((tout_p0 + tout_n0)/2 - (voc_p0 + voc_n0)/2)

* every reading against its own output, and the outputs against the expected levels
let rd = vector(6)
let rd[0] = abs(tout_p0 - out_p0)
let rd[1] = abs(tout_n0 - out_n0)
let rd[2] = abs(tout_p1 - out_p1)
let rd[3] = abs(tout_n1 - out_n1)
let rd[4] = abs(tout_p2 - out_p2)
let rd[5] = abs(tout_n2 - out_n2)
let lv = vector(6)
let lv[0] = abs(out_p0 - 1.2)
let lv[1] = abs(out_n0 - 1.2)
let lv[2] = abs(out_p1 - 1.8)
let lv[3] = abs(out_n1 - 0.6)
let lv[4] = abs(out_p2 - 0.6)
let lv[5] = abs(out_n2 - 1.8)
let reading_error_mv = 1e3*vecmax(rd)
let level_error_mv = 1e3*vecmax(lv)
print tout_p0 tout_n0 tout_p1 tout_n1 tout_p2 tout_n2
print cm_error_mv reading_error_mv level_error_mv
.endc
.end
"""


DECKS = {"inl.sp": inl_deck, "testmode.sp": testmode_deck}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else HERE
    for name, make in DECKS.items():
        (folder / name).write_text(make())


if __name__ == "__main__":
    main(sys.argv)
