anafold cm_wave: output common mode through eight cycles of full-scale input, for the datasheet
.include $ROOT/bench/rig.inc

* +0.6 V and -0.6 V in turn, the largest CMFB kick, as in bench/stage_cm.sp
vinp INP0 0 PWL(0 1.5 300n 1.5 301n 0.9 800n 0.9 801n 1.5 1300n 1.5 1301n 0.9 1800n 0.9 1801n 1.5
+ 2300n 1.5 2301n 0.9 2800n 0.9 2801n 1.5 3300n 1.5 3301n 0.9)
vinn INN0 0 PWL(0 0.9 300n 0.9 301n 1.5 800n 1.5 801n 0.9 1300n 0.9 1301n 1.5 1800n 1.5 1801n 0.9
+ 2300n 0.9 2301n 1.5 2800n 1.5 2801n 0.9 3300n 0.9 3301n 1.5)

vphi1 PHI1S 0 PULSE({dvdd} 0 240n 1n 1n 254n 500n)
vphi2 PHI2S 0 PULSE(0 {dvdd} 245n 1n 1n 244n 500n)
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
save v(OUTP) v(OUTN) v(VCMO0) v(PHI1) v(PHI2)
tran 0.5n 4u
let voc = (v(OUTP) + v(OUTN))/2 - v(VCMO0)
let vod = v(OUTP) - v(OUTN)
let phi1 = v(PHI1)
let phi2 = v(PHI2)
set wr_singlescale
set wr_vecnames
wrdata cm_wave.dat voc vod phi1 phi2

* SAR instants of the last two cycles, 200 ns after PHI2 rises
meas tran voc6 find voc at=3445.5n
meas tran voc7 find voc at=3945.5n
let voc6_mv = voc6*1e3
let voc7_mv = voc7*1e3
print voc6_mv voc7_mv
.endc
.end
