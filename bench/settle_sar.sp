anafold settle_sar: the settle steps into a SAR client whose DAC keeps the previous sample
.include $ROOT/bench/rig_core.inc

* -FS sampled first, +FS next, then -FS
.param step = {0.6/gain}
vinp INP0 0 PWL(0 {1.2 - step} 300n {1.2 - step} 301n {1.2 + step} 1000n {1.2 + step} 1001n {1.2 - step})
vinn INN0 0 PWL(0 {1.2 + step} 300n {1.2 + step} 301n {1.2 - step} 1000n {1.2 - step} 1001n {1.2 + step})

* one normal cycle, then two cycles whose PHI2 is held long to read the final value
vphi1 PHI1S 0 PWL(0 {dvdd} 240n {dvdd} 241n 0 495n 0 496n {dvdd} 740n {dvdd} 741n 0
+ 1995n 0 1996n {dvdd} 2240n {dvdd} 2241n 0)
vphi2 PHI2S 0 PWL(0 0 245n 0 246n {dvdd} 490n {dvdd} 491n 0 745n 0 746n {dvdd}
+ 1990n {dvdd} 1991n 0 2245n 0 2246n {dvdd} 3490n {dvdd} 3491n 0)
vcfg0 CFG0S 0 0
vcfg1 CFG1S 0 0
vtsel0 TSEL0S 0 0
vtsel1 TSEL1S 0 0
vhold HOLDS 0 0

* The SAR's track clock follows PHI2 3 ns late, about the stage's own phase-2 delay at ss_cold.
* Its switch must open after PHI2 has ended the window, or the charge kick lands in the final value.
vtrack TRACK 0 PWL(0 0 248n 0 249n {vdd} 493n {vdd} 494n 0 748n 0 749n {vdd}
+ 1993n {vdd} 1994n 0 2248n 0 2249n {vdd} 3493n {vdd} 3494n 0)
vtrackb TRACKB 0 PWL(0 {vdd} 248n {vdd} 249n 0 493n 0 494n {vdd} 748n {vdd} 749n 0
+ 1993n 0 1994n {vdd} 2248n {vdd} 2249n 0 3493n 0 3494n {vdd})

* track switches, about 100 ohm at VCMO at tt and at most 360 ohm over the swing at ss_hot,
* so the 2 pF follows the output within a nanosecond
xtrackpn OUTP TRACK DACP 0 sg13_hv_nmos w=24u l=0.45u ng=4
xtrackpp OUTP TRACKB DACP VDD sg13_hv_pmos w=48u l=0.45u ng=8
xtracknn OUTN TRACK DACN 0 sg13_hv_nmos w=24u l=0.45u ng=4
xtracknp OUTN TRACKB DACN VDD sg13_hv_pmos w=48u l=0.45u ng=8

* DAC arrays, never reset, so each holds its last sample while the switch is open. They start at
* VCMO, and the first sample leaves them at -FS for the first measured step.
xdacp DACP 0 cap_cmim w=36.5u l=36.5u
xdacn DACN 0 cap_cmim w=36.5u l=36.5u
.ic v(DACP) = 1.2 v(DACN) = 1.2

.control
set num_threads=1
op
let vb_start = v(xdut.vb)
alterparam vcmfb_start = $&vb_start
reset
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(PHI2)
tran 0.5n 3500n 0 1n
let vod = v(OUTP) - v(OUTN)
let phi2 = v(PHI2)
wrdata settle.dat vod phi2
.endc
.end
