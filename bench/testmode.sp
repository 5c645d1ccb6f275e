anafold testmode: the three test configurations read on the test pin, driven by the testbench
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

vinp INP0 0 1.2
vinn INN0 0 1.2

vphi1 PHI1S 0 PULSE({dvdd} 0 240n 1n 1n 254n 500n)
vphi2 PHI2S 0 PULSE(0 {dvdd} 245n 1n 1n 244n 500n)

* inputs shorted, then the positive and the negative reference step; in each, 2 cycles of
* operation, then HOLD with OUTP and OUTN on the test pin for 4 cycles each; every
* change is made at a PHI2 rising edge, as the sequencer does
vcfg0 CFG0S 0 PWL(0 {dvdd} 5245n {dvdd} 5246n 0 10245n 0 10246n {dvdd})
vcfg1 CFG1S 0 PWL(0 0 5245n 0 5246n {dvdd})
vhold HOLDS 0 PWL(0 0 1245n 0 1246n {dvdd} 5245n {dvdd} 5246n 0 6245n 0 6246n {dvdd} 10245n {dvdd}
+ 10246n 0 11245n 0 11246n {dvdd} 15245n {dvdd} 15246n 0)
vtsel0 TSEL0S 0 PWL(0 0 1245n 0 1246n {dvdd} 3245n {dvdd} 3246n 0 6245n 0 6246n {dvdd} 8245n {dvdd}
+ 8246n 0 11245n 0 11246n {dvdd} 13245n {dvdd} 13246n 0)
vtsel1 TSEL1S 0 PWL(0 0 3245n 0 3246n {dvdd} 5245n {dvdd} 5246n 0 8245n 0 8246n {dvdd} 10245n {dvdd}
+ 10246n 0 13245n 0 13246n {dvdd} 15245n {dvdd} 15246n 0)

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
tran 2n 15300n
let voc = (v(OUTP) + v(OUTN))/2

* each reading at the end of its window, beside the output it should show
meas tran tout_p0 find v(TOUT) at=3240n
meas tran out_p0 find v(OUTP) at=3240n
meas tran voc_p0 find voc at=3240n
meas tran tout_n0 find v(TOUT) at=5240n
meas tran out_n0 find v(OUTN) at=5240n
meas tran voc_n0 find voc at=5240n
meas tran tout_p1 find v(TOUT) at=8240n
meas tran out_p1 find v(OUTP) at=8240n
meas tran voc_p1 find voc at=8240n
meas tran tout_n1 find v(TOUT) at=10240n
meas tran out_n1 find v(OUTN) at=10240n
meas tran voc_n1 find voc at=10240n
meas tran tout_p2 find v(TOUT) at=13240n
meas tran out_p2 find v(OUTP) at=13240n
meas tran voc_p2 find voc at=13240n
meas tran tout_n2 find v(TOUT) at=15240n
meas tran out_n2 find v(OUTN) at=15240n
meas tran voc_n2 find voc at=15240n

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
