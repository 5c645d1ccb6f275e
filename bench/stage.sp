anafold stage: four input levels, sampled output against the gain times the input
.include $ROOT/bench/rig.inc

* differential input -1.2, -0.4, 0.4, 1.2 V over the gain, changed during phase 2
vinp INP0 0 PWL(0 {1.2 - 0.6/gain} 300n {1.2 - 0.6/gain} 301n {1.2 - 0.2/gain} 800n {1.2 - 0.2/gain}
+ 801n {1.2 + 0.2/gain} 1300n {1.2 + 0.2/gain} 1301n {1.2 + 0.6/gain})
vinn INN0 0 PWL(0 {1.2 + 0.6/gain} 300n {1.2 + 0.6/gain} 301n {1.2 + 0.2/gain} 800n {1.2 + 0.2/gain}
+ 801n {1.2 - 0.2/gain} 1300n {1.2 - 0.2/gain} 1301n {1.2 - 0.6/gain})
.csparam gain_set = {gain}

* 2 MHz clocks at DVDD levels with 4 ns gaps at the pins, normal operation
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
save v(OUTP) v(OUTN) v(VCMO0) v(PHI2) i(vdd)
tran 0.5n 2u 0 10n
let vod = v(OUTP) - v(OUTN)

* SAR instants, 200 ns after each PHI2 rise
meas tran vod0 find vod at=445.5n
meas tran vod1 find vod at=945.5n
meas tran vod2 find vod at=1445.5n
meas tran vod3 find vod at=1945.5n
meas tran iavg avg i(vdd) from=0 to=2u
let idd_ma = -iavg*1e3
let vid0 = -1.2/gain_set
let vid1 = -0.4/gain_set
let vid2 = 0.4/gain_set
let vid3 = 1.2/gain_set
echo "vid vod gain" > stage.dat
echo "$&vid0 $&vod0 $&gain_set" >> stage.dat
echo "$&vid1 $&vod1 $&gain_set" >> stage.dat
echo "$&vid2 $&vod2 $&gain_set" >> stage.dat
echo "$&vid3 $&vod3 $&gain_set" >> stage.dat
print idd_ma

* waveform for the plot of the stage transient
let voc = (v(OUTP) + v(OUTN))/2 - v(VCMO0)
set wr_vecnames
wrdata stage_wave.dat vod voc v(PHI2)
.endc
.end
