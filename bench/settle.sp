anafold settle: -FS to +FS and +FS to -FS between samples, each amplification held 1.245 us
.include $ROOT/bench/rig.inc

* -1.2 V over the gain sampled first, then the positive and again the negative full scale
vinp INP0 0 PWL(0 {1.2 - 0.6/gain} 300n {1.2 - 0.6/gain} 301n {1.2 + 0.6/gain} 1000n {1.2 + 0.6/gain}
+ 1001n {1.2 - 0.6/gain})
vinn INN0 0 PWL(0 {1.2 + 0.6/gain} 300n {1.2 + 0.6/gain} 301n {1.2 - 0.6/gain} 1000n {1.2 - 0.6/gain}
+ 1001n {1.2 + 0.6/gain})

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

.control
set num_threads=1
op
let vb_start = v(xdut.vb)
alterparam vcmfb_start = $&vb_start
reset
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(PHI2)
* a 0.2 ns step gave the same settling time within 0.05 ns at twice the cost
tran 0.5n 3500n 0 1n
let vod = v(OUTP) - v(OUTN)
let phi2 = v(PHI2)
wrdata settle.dat vod phi2
.endc
.end
