anafold mode_change: GAIN from 00 to 01 100 ns into a phase 2, against the samples with the mode held
.include $ROOT/bench/rig.inc

* gain four's full scale, +0.3 V differential, held throughout
vinp INP0 0 1.35
vinn INN0 0 1.05

* the change comes 100 ns into the second phase 2, ahead of its SAR instant
.param gain = 2 gain_next = 4 t_next = 845n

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
tran 0.5n 1950n 0 10n
let vod = v(OUTP) - v(OUTN)

* SAR instants: held gain two, the phase of the change, the first and a held gain four
meas tran held_old find vod at=445.5n
meas tran changed find vod at=945.5n
meas tran first_new find vod at=1445.5n
meas tran held_new find vod at=1945.5n
let errors = vector(2)
let errors[0] = 100*abs(changed - held_old)/abs(held_old)
let errors[1] = 100*abs(first_new - held_new)/abs(held_new)
let old_error_pct = errors[0]
let new_error_pct = errors[1]
let mode_change_pct = vecmax(errors)
let gain_old = held_old/0.3
let gain_new = held_new/0.3
print gain_old gain_new old_error_pct new_error_pct mode_change_pct
.endc
.end
