anafold inl: 17-level staircase over the 2.4 Vpp differential output
* typed out by bench/generate.py
.include $ROOT/bench/rig.inc

* -1.2 V to +1.2 V over the gain, differential, in 17 steps, one level a cycle, changed during phase 2
vinp INP0 0 PWL(0 {1.2 - 0.6000/gain} 300n {1.2 - 0.6000/gain} 301n {1.2 - 0.5250/gain}
+ 800n {1.2 - 0.5250/gain} 801n {1.2 - 0.4500/gain} 1300n {1.2 - 0.4500/gain}
+ 1301n {1.2 - 0.3750/gain} 1800n {1.2 - 0.3750/gain} 1801n {1.2 - 0.3000/gain}
+ 2300n {1.2 - 0.3000/gain} 2301n {1.2 - 0.2250/gain} 2800n {1.2 - 0.2250/gain}
+ 2801n {1.2 - 0.1500/gain} 3300n {1.2 - 0.1500/gain} 3301n {1.2 - 0.0750/gain}
+ 3800n {1.2 - 0.0750/gain} 3801n {1.2 + 0.0000/gain} 4300n {1.2 + 0.0000/gain}
+ 4301n {1.2 + 0.0750/gain} 4800n {1.2 + 0.0750/gain} 4801n {1.2 + 0.1500/gain}
+ 5300n {1.2 + 0.1500/gain} 5301n {1.2 + 0.2250/gain} 5800n {1.2 + 0.2250/gain}
+ 5801n {1.2 + 0.3000/gain} 6300n {1.2 + 0.3000/gain} 6301n {1.2 + 0.3750/gain}
+ 6800n {1.2 + 0.3750/gain} 6801n {1.2 + 0.4500/gain} 7300n {1.2 + 0.4500/gain}
+ 7301n {1.2 + 0.5250/gain} 7800n {1.2 + 0.5250/gain} 7801n {1.2 + 0.6000/gain})
vinn INN0 0 PWL(0 {1.2 + 0.6000/gain} 300n {1.2 + 0.6000/gain} 301n {1.2 + 0.5250/gain}
+ 800n {1.2 + 0.5250/gain} 801n {1.2 + 0.4500/gain} 1300n {1.2 + 0.4500/gain}
+ 1301n {1.2 + 0.3750/gain} 1800n {1.2 + 0.3750/gain} 1801n {1.2 + 0.3000/gain}
+ 2300n {1.2 + 0.3000/gain} 2301n {1.2 + 0.2250/gain} 2800n {1.2 + 0.2250/gain}
+ 2801n {1.2 + 0.1500/gain} 3300n {1.2 + 0.1500/gain} 3301n {1.2 + 0.0750/gain}
+ 3800n {1.2 + 0.0750/gain} 3801n {1.2 + 0.0000/gain} 4300n {1.2 + 0.0000/gain}
+ 4301n {1.2 - 0.0750/gain} 4800n {1.2 - 0.0750/gain} 4801n {1.2 - 0.1500/gain}
+ 5300n {1.2 - 0.1500/gain} 5301n {1.2 - 0.2250/gain} 5800n {1.2 - 0.2250/gain}
+ 5801n {1.2 - 0.3000/gain} 6300n {1.2 - 0.3000/gain} 6301n {1.2 - 0.3750/gain}
+ 6800n {1.2 - 0.3750/gain} 6801n {1.2 - 0.4500/gain} 7300n {1.2 - 0.4500/gain}
+ 7301n {1.2 - 0.5250/gain} 7800n {1.2 - 0.5250/gain} 7801n {1.2 - 0.6000/gain})
.csparam gain_set = {gain}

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
tran 1n 8.5u 0 10n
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
let vid0 = -1.2000/gain_set
echo "$&vid0 $&vod0" >> inl.dat
let vid1 = -1.0500/gain_set
echo "$&vid1 $&vod1" >> inl.dat
let vid2 = -0.9000/gain_set
echo "$&vid2 $&vod2" >> inl.dat
let vid3 = -0.7500/gain_set
echo "$&vid3 $&vod3" >> inl.dat
let vid4 = -0.6000/gain_set
echo "$&vid4 $&vod4" >> inl.dat
let vid5 = -0.4500/gain_set
echo "$&vid5 $&vod5" >> inl.dat
let vid6 = -0.3000/gain_set
echo "$&vid6 $&vod6" >> inl.dat
let vid7 = -0.1500/gain_set
echo "$&vid7 $&vod7" >> inl.dat
let vid8 = 0.0000/gain_set
echo "$&vid8 $&vod8" >> inl.dat
let vid9 = 0.1500/gain_set
echo "$&vid9 $&vod9" >> inl.dat
let vid10 = 0.3000/gain_set
echo "$&vid10 $&vod10" >> inl.dat
let vid11 = 0.4500/gain_set
echo "$&vid11 $&vod11" >> inl.dat
let vid12 = 0.6000/gain_set
echo "$&vid12 $&vod12" >> inl.dat
let vid13 = 0.7500/gain_set
echo "$&vid13 $&vod13" >> inl.dat
let vid14 = 0.9000/gain_set
echo "$&vid14 $&vod14" >> inl.dat
let vid15 = 1.0500/gain_set
echo "$&vid15 $&vod15" >> inl.dat
let vid16 = 1.2000/gain_set
echo "$&vid16 $&vod16" >> inl.dat
.endc
.end
