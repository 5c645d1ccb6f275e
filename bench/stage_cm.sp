anafold stage_cm: output common mode at the SAR instant over two cycles of full-scale input
.include $ROOT/bench/rig.inc

* +0.6 V and then -0.6 V, the largest CMFB kick
vinp INP0 0 PWL(0 1.5 300n 1.5 301n 0.9)
vinn INN0 0 PWL(0 0.9 300n 0.9 301n 1.5)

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
tran 0.5n 950n
let voc = (v(OUTP) + v(OUTN))/2 - v(VCMO0)
meas tran voc0 find voc at=445.5n
meas tran voc1 find voc at=945.5n
echo "cycle voc" > stage_cm.dat
echo "0 $&voc0" >> stage_cm.dat
echo "1 $&voc1" >> stage_cm.dat

* C'/C of the cmfb block, 0.1 pF over 0.2 pF. The error closes by C'/(C + C') each cycle
* from the charge-free start, so two cycles and the remaining drift give the steady state;
* a 12-cycle run at tt agreed within 10 uV.
echo "ratio = 0.5" > stage_cm.txt
.endc
.end
