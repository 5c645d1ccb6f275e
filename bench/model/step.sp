anafold model step: the settle bench's -FS to +FS step, cut 200 ns into the +FS amplification phase
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/rig.inc

* inputs and clocks of bench/settle.sp
vinp INP0 0 PWL(0 {1.2 - 0.6/gain} 300n {1.2 - 0.6/gain} 301n {1.2 + 0.6/gain} 1000n {1.2 + 0.6/gain}
+ 1001n {1.2 - 0.6/gain})
vinn INN0 0 PWL(0 {1.2 + 0.6/gain} 300n {1.2 + 0.6/gain} 301n {1.2 - 0.6/gain} 1000n {1.2 - 0.6/gain}
+ 1001n {1.2 + 0.6/gain})
vphi1 PHI1S 0 PWL(0 {dvdd} 240n {dvdd} 241n 0 495n 0 496n {dvdd} 740n {dvdd} 741n 0
+ 1995n 0 1996n {dvdd} 2240n {dvdd} 2241n 0)
vphi2 PHI2S 0 PWL(0 0 245n 0 246n {dvdd} 490n {dvdd} 491n 0 745n 0 746n {dvdd}
+ 1990n {dvdd} 1991n 0 2245n 0 2246n {dvdd} 3490n {dvdd} 3491n 0)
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
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(PHI2)
tran 0.5n 960n 0 2n
let vod = v(OUTP) - v(OUTN)
let voc = (v(OUTP) + v(OUTN))/2
let phi2 = v(PHI2)
wrdata step.dat vod voc phi2
.endc
.end
