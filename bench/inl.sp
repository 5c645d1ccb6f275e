anafold inl: 17-level staircase over the 2.4 Vpp differential output
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

* -0.6 V to +0.6 V differential in 75 mV steps, one level a cycle, changed during phase 2
vinp INP0 0 PWL(0 0.9000 300n 0.9000 301n 0.9375 800n 0.9375 801n 0.9750 1300n 0.9750 1301n 1.0125
+ 1800n 1.0125 1801n 1.0500 2300n 1.0500 2301n 1.0875 2800n 1.0875 2801n 1.1250 3300n 1.1250
+ 3301n 1.1625 3800n 1.1625 3801n 1.2000 4300n 1.2000 4301n 1.2375 4800n 1.2375 4801n 1.2750
+ 5300n 1.2750 5301n 1.3125 5800n 1.3125 5801n 1.3500 6300n 1.3500 6301n 1.3875 6800n 1.3875
+ 6801n 1.4250 7300n 1.4250 7301n 1.4625 7800n 1.4625 7801n 1.5000)
vinn INN0 0 PWL(0 1.5000 300n 1.5000 301n 1.4625 800n 1.4625 801n 1.4250 1300n 1.4250 1301n 1.3875
+ 1800n 1.3875 1801n 1.3500 2300n 1.3500 2301n 1.3125 2800n 1.3125 2801n 1.2750 3300n 1.2750
+ 3301n 1.2375 3800n 1.2375 3801n 1.2000 4300n 1.2000 4301n 1.1625 4800n 1.1625 4801n 1.1250
+ 5300n 1.1250 5301n 1.0875 5800n 1.0875 5801n 1.0500 6300n 1.0500 6301n 1.0125 6800n 1.0125
+ 6801n 0.9750 7300n 0.9750 7301n 0.9375 7800n 0.9375 7801n 0.9000)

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
save v(OUTP) v(OUTN)
tran 1n 8.5u
let vod = v(OUTP) - v(OUTN)
meas tran vod0 find vod at=445.5n
meas tran vod1 find vod at=945.5n
meas tran vod2 find vod at=1445.5n
meas tran vod3 find vod at=1945.5n
meas tran vod4 find vod at=2445.5n
meas tran vod5 find vod at=2945.5n
meas tran vod6 find vod at=3445.5n
meas tran vod7 find vod at=3945.5n
meas tran vod8 find vod at=4445.5n
meas tran vod9 find vod at=4945.5n
meas tran vod10 find vod at=5445.5n
meas tran vod11 find vod at=5945.5n
meas tran vod12 find vod at=6445.5n
meas tran vod13 find vod at=6945.5n
meas tran vod14 find vod at=7445.5n
meas tran vod15 find vod at=7945.5n
meas tran vod16 find vod at=8445.5n
echo "vid vod" > inl.dat
echo "-0.6000 $&vod0" >> inl.dat
echo "-0.5250 $&vod1" >> inl.dat
echo "-0.4500 $&vod2" >> inl.dat
echo "-0.3750 $&vod3" >> inl.dat
echo "-0.3000 $&vod4" >> inl.dat
echo "-0.2250 $&vod5" >> inl.dat
echo "-0.1500 $&vod6" >> inl.dat
echo "-0.0750 $&vod7" >> inl.dat
echo "0.0000 $&vod8" >> inl.dat
echo "0.0750 $&vod9" >> inl.dat
echo "0.1500 $&vod10" >> inl.dat
echo "0.2250 $&vod11" >> inl.dat
echo "0.3000 $&vod12" >> inl.dat
echo "0.3750 $&vod13" >> inl.dat
echo "0.4500 $&vod14" >> inl.dat
echo "0.5250 $&vod15" >> inl.dat
echo "0.6000 $&vod16" >> inl.dat
.endc
.end
