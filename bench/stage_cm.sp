anafold stage_cm: output common mode at the SAR instant over four cycles of full-scale input
.include $ROOT/bench/rig.inc

* +0.6 V and -0.6 V in turn, the largest CMFB kick
vinp INP0 0 PWL(0 1.5 300n 1.5 301n 0.9 800n 0.9 801n 1.5 1300n 1.5 1301n 0.9)
vinn INN0 0 PWL(0 0.9 300n 0.9 301n 1.5 800n 1.5 801n 0.9 1300n 0.9 1301n 1.5)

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
save v(OUTP) v(OUTN) v(VCMO0)
tran 0.5n 1950n 0 10n
let voc = (v(OUTP) + v(OUTN))/2 - v(VCMO0)

* SAR instants, 200 ns after PHI2 rises
meas tran voc0 find voc at=445.5n
meas tran voc1 find voc at=945.5n
meas tran voc2 find voc at=1445.5n
meas tran voc3 find voc at=1945.5n
echo "cycle vid voc" > stage_cm.dat
echo "0 0.6 $&voc0" >> stage_cm.dat
echo "1 -0.6 $&voc1" >> stage_cm.dat
echo "2 0.6 $&voc2" >> stage_cm.dat
echo "3 -0.6 $&voc3" >> stage_cm.dat

* Each input sign settles to its own common mode (1.87 and 0.25 mV at tt). scripts/post.py
* takes the decay per cycle from these four samples and extrapolates both signs. 14-cycle runs
* at tt, ff_hot and mismatch samples 1 and 2 agreed within 4 uV.
.endc
.end
