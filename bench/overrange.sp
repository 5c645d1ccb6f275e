anafold overrange: a sample with INP at the supply at a gain of four, then full-scale samples
.include $ROOT/bench/rig.inc

* INP at VDD and INN at 0 V in the first sample, then +0.3 V differential, gain four's full scale
.param gain = 4
vinp INP0 0 PWL(0 {vdd} 300n {vdd} 301n 1.35)
vinn INN0 0 PWL(0 0 300n 0 301n 1.05)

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
save v(OUTP) v(OUTN) v(xdut.xp) v(xdut.xn)
tran 0.5n 1950n 0 10n
let vod = v(OUTP) - v(OUTN)

* SAR instants: the over-range sample, the one after it, and two more with the input held
meas tran over find vod at=445.5n
meas tran after find vod at=945.5n
meas tran held1 find vod at=1445.5n
meas tran held2 find vod at=1945.5n
meas tran xp_min min v(xdut.xp) from=0 to=500n
meas tran xn_min min v(xdut.xn) from=0 to=500n
let errors = vector(2)
let errors[0] = 100*abs(after - held2)/abs(held2)
let errors[1] = 100*abs(held1 - held2)/abs(held2)
let after_error_pct = errors[0]
let overrange_pct = vecmax(errors)
let gain_after = after/0.3
print over after held1 held2 xp_min xn_min gain_after after_error_pct overrange_pct
.endc
.end
