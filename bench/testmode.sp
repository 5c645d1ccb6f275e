anafold testmode: the sequencer runs the three test configurations, read on the test pin
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

vinp INP0 0 1.2
vinn INN0 0 1.2
.csparam gain_set = {gain}

vphi1 PHI1S 0 PULSE({dvdd} 0 240n 1n 1n 254n 500n)
vphi2 PHI2S 0 PULSE(0 {dvdd} 245n 1n 1n 244n 500n)
vrst RSTS 0 PWL(0 0 50n 0 51n {dvdd})
vtest TESTS 0 PWL(0 0 100n 0 101n {dvdd})

* sequencer with SETTLE_CYCLES = 2 and READ_CYCLES = 4, in Icarus; its outputs
* reach the stage at DVDD through the rig's source resistors
* An Icarus simulation starts only once in an ngspice process and the rig's reset would start it
* again, so the operating point that finds VB runs with the logic inputs tied low instead.
.param sequencer = 0
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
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
tran 2n 16545n 0 10n
let voc = (v(OUTP) + v(OUTN))/2

* each reading at the end of its window, beside the output it should show
meas tran tout_p0 find v(TOUT) at=4240n
meas tran out_p0 find v(OUTP) at=4240n
meas tran voc_p0 find voc at=4240n
meas tran tout_n0 find v(TOUT) at=6240n
meas tran out_n0 find v(OUTN) at=6240n
meas tran voc_n0 find voc at=6240n
meas tran tout_p1 find v(TOUT) at=9240n
meas tran out_p1 find v(OUTP) at=9240n
meas tran voc_p1 find voc at=9240n
meas tran tout_n1 find v(TOUT) at=11240n
meas tran out_n1 find v(OUTN) at=11240n
meas tran voc_n1 find voc at=11240n
meas tran tout_p2 find v(TOUT) at=14240n
meas tran out_p2 find v(OUTP) at=14240n
meas tran voc_p2 find voc at=14240n
meas tran tout_n2 find v(TOUT) at=16240n
meas tran out_n2 find v(OUTN) at=16240n
meas tran voc_n2 find voc at=16240n

* DONE low until the last window, high after it
meas tran done_before max v(DONE) from=0 to=16240n
meas tran done_after min v(DONE) from=16345n to=16545n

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

* a reading passes within 40 mV of its level: the 25 mV allowed on the held output and
* 15 mV for the test-pin load, which lowers a 1.8 V reading by up to 0.7%
let tp = vector(6)
let tp[0] = abs(tout_p0 - 1.2)
let tp[1] = abs(tout_n0 - 1.2)
let tp[2] = abs(tout_p1 - 1.8)
let tp[3] = abs(tout_n1 - 0.6)
let tp[4] = abs(tout_p2 - 0.6)
let tp[5] = abs(tout_n2 - 1.8)
let pin_error_mv = 1e3*vecmax(tp)
let done = (done_before lt 0.2) * (done_after gt 0.9) * (pin_error_mv lt 40)

* gain from the two reference configurations, each a step of VREF - VCMO = 1.2 V / G
let ref_gain = ((tout_p1 - tout_n1) - (tout_p2 - tout_n2))/(2*1.2/gain_set)
let ref_gain_error_pct = 100*(ref_gain/gain_set - 1)
print tout_p0 tout_n0 tout_p1 tout_n1 tout_p2 tout_n2
print cm_error_mv reading_error_mv level_error_mv pin_error_mv done ref_gain ref_gain_error_pct
.endc
.end
