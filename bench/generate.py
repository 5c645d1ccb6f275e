"""Types out the two decks whose sources and measures follow a long regular schedule: inl.sp and testmode.sp."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LEVELS = [-0.6 + 0.075 * k for k in range(17)]

# each phase 2 starts from the reset, so two cycles of operation reach the held level
SETTLE_CYCLES = 2
READ_CYCLES = 4
PERIOD = 500
TEST_EDGE = 245
PASS_MV = 40

# expected level of each reading: inputs shorted, then the positive and the negative step
EXPECTED = [("p0", 1.2), ("n0", 1.2), ("p1", 1.8), ("n1", 0.6), ("p2", 0.6), ("n2", 1.8)]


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
    def level(k):
        value = sign * LEVELS[k]
        return f"{{1.2 {'-' if value < 0 else '+'} {abs(value):.4f}/gain}}"

    points = [f"0 {level(0)}"]
    for k in range(1, len(LEVELS)):
        change = 300 + 500 * (k - 1)
        points.append(f"{change}n {level(k - 1)}")
        points.append(f"{change + 1}n {level(k)}")
    return wrap(points)


def inl_deck():
    measures = "\n".join(f"meas tran vod{k} find vod at={445.5 + 500 * k:g}n" for k in range(17))
    rows = "\n".join(f'let vid{k} = {2 * LEVELS[k]:.4f}/gain_set\necho "$&vid{k} $&vod{k}" >> inl.dat'
                     for k in range(17))
    return f"""anafold inl: 17-level staircase over the 2.4 Vpp differential output
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

* -1.2 V to +1.2 V over the gain, differential, in 17 steps, one level a cycle, changed during phase 2
vinp INP0 0 PWL({staircase(1)})
vinn INN0 0 PWL({staircase(-1)})
.csparam gain_set = {{gain}}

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
tran 1n 8.5u 0 10n
let vod = v(OUTP) - v(OUTN)
{measures}
echo "vid vod" > inl.dat
{rows}
.endc
.end
"""


def differences(name, pairs):
    lines = [f"let {name} = vector({len(pairs)})"]
    lines += [f"let {name}[{index}] = abs({a} - {b})" for index, (a, b) in enumerate(pairs)]
    return "\n".join(lines)


def testmode_deck():
    # the tester's schedule: TEST is synchronised on the first two PHI2 edges after it rises and
    # the third sets the first configuration; each one then takes SETTLE_CYCLES plus twice
    # READ_CYCLES, and every reading is taken 5 ns before its window ends
    first = TEST_EDGE + 2 * PERIOD
    length = (SETTLE_CYCLES + 2 * READ_CYCLES) * PERIOD
    ends = [first + 3 * length + 100, first + 3 * length + 300]
    reads = []
    for index in range(3):
        held = first + index * length + SETTLE_CYCLES * PERIOD
        reads += [(held + READ_CYCLES * PERIOD - 5, "p", index),
                  (held + 2 * READ_CYCLES * PERIOD - 5, "n", index)]
    measures = "\n".join(
        f"meas tran tout_{side}{index} find v(TOUT) at={time}n\n"
        f"meas tran out_{side}{index} find v(OUT{side.upper()}) at={time}n\n"
        f"meas tran voc_{side}{index} find voc at={time}n"
        for time, side, index in reads)
    return f"""anafold testmode: the sequencer runs the three test configurations, read on the test pin
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

vinp INP0 0 1.2
vinn INN0 0 1.2
.csparam gain_set = {{gain}}

vphi1 PHI1S 0 PULSE({{dvdd}} 0 240n 1n 1n 254n 500n)
vphi2 PHI2S 0 PULSE(0 {{dvdd}} 245n 1n 1n 244n 500n)
vrst RSTS 0 PWL(0 0 50n 0 51n {{dvdd}})
vtest TESTS 0 PWL(0 0 100n 0 101n {{dvdd}})

* sequencer with SETTLE_CYCLES = {SETTLE_CYCLES} and READ_CYCLES = {READ_CYCLES}, in Icarus; its outputs
* reach the stage at DVDD through the rig's source resistors
* An Icarus simulation starts only once in an ngspice process and the rig's reset would start it
* again, so the operating point that finds VB runs with the logic inputs tied low instead.
.param sequencer = 0
.model logic_in adc_bridge(in_low={{dvdd/2}} in_high={{dvdd/2}})
.model logic_out dac_bridge(out_low=0 out_high={{dvdd}} t_rise=1n t_fall=1n)
.model anafold_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/testmode_sequencer.vvp"]
.if (sequencer == 1)
ain [PHI2S RSTS TESTS] [phi2_d rst_d test_d] logic_in
aseq [phi2_d rst_d test_d] [cfg0_d cfg1_d tsel0_d tsel1_d hold_d done_d] anafold_seq
aout [cfg0_d cfg1_d tsel0_d tsel1_d hold_d done_d] [CFG0S CFG1S TSEL0S TSEL1S HOLDS DONE] logic_out
.else
vcfg0 CFG0S 0 0
vcfg1 CFG1S 0 0
vtsel0 TSEL0S 0 0
vtsel1 TSEL1S 0 0
vhold HOLDS 0 0
vdone DONE 0 0
.endif
rdone DONE 0 1meg

* tester load
ctout TOUT 0 20p
rtout TOUT 0 1meg

.control
set num_threads=1
op
let vb_start = v(xdut.vb)
alterparam vcmfb_start = $&vb_start
alterparam sequencer = 1
reset
save v(OUTP) v(OUTN) v(TOUT) v(DONE)
tran 2n {ends[1]}n 0 10n
let voc = (v(OUTP) + v(OUTN))/2

* each reading at the end of its window, beside the output it should show
{measures}

* DONE low until the last window, high after it
meas tran done_before max v(DONE) from=0 to={reads[-1][0]}n
meas tran done_after min v(DONE) from={ends[0]}n to={ends[1]}n

* common mode from the two readings with inputs shorted, against the internal one
let cm_error_mv = 1e3*((tout_p0 + tout_n0)/2 - (voc_p0 + voc_n0)/2)

* every reading against its own output, and the outputs against the expected levels
{differences("rd", [(f"tout_{reading}", f"out_{reading}") for reading, _ in EXPECTED])}
{differences("lv", [(f"out_{reading}", level) for reading, level in EXPECTED])}
let reading_error_mv = 1e3*vecmax(rd)
let level_error_mv = 1e3*vecmax(lv)

* a reading passes within {PASS_MV} mV of its level: the 25 mV allowed on the held output and
* 15 mV for the test-pin load, which lowers a 1.8 V reading by up to 0.7%
{differences("tp", [(f"tout_{reading}", level) for reading, level in EXPECTED])}
let pin_error_mv = 1e3*vecmax(tp)
let done = (done_before lt 0.2) * (done_after gt 0.9) * (pin_error_mv lt {PASS_MV})

* gain from the two reference configurations, each a step of VREF - VCMO = 1.2 V / G
let ref_gain = ((tout_p1 - tout_n1) - (tout_p2 - tout_n2))/(2*1.2/gain_set)
let ref_gain_error_pct = 100*(ref_gain/gain_set - 1)
print tout_p0 tout_n0 tout_p1 tout_n1 tout_p2 tout_n2
print cm_error_mv reading_error_mv level_error_mv pin_error_mv done ref_gain ref_gain_error_pct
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
