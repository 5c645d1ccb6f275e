anafold offset: inputs shorted to VCMO, output offset referred to the input, without and then with CDS
.include $ROOT/bench/rig.inc

vinp INP0 0 1.2
vinn INN0 0 1.2
.csparam gain_set = {gain}

* CDS rises in the middle of the first phase 2, so the mode register turns it on from the second
* cycle; the first sample is taken without CDS and the second with it, in one run of each sample
.param cds_next = 1 t_next = 300n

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
tran 1n 1000n 0 10n
let vod = v(OUTP) - v(OUTN)

* SAR instants, 200 ns after PHI2 rises
meas tran vodos find vod at=445.5n
meas tran vodos_cds find vod at=945.5n
let vos_mv = vodos/gain_set*1e3
let vos_cds_mv = vodos_cds/gain_set*1e3
print vos_mv vos_cds_mv
.endc
.end
