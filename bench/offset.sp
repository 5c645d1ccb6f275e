anafold offset: inputs shorted to VCMO, output offset referred to the input
.include $ROOT/bench/rig.inc

vinp INP0 0 1.2
vinn INN0 0 1.2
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
tran 1n 500n
let vod = v(OUTP) - v(OUTN)
meas tran vodos find vod at=445.5n

let vos_mv = vodos/gain_set*1e3
print vos_mv
.endc
.end
