* whole-stage rig: supplies, references, SAR load and the converged start
.include $ROOT/circuit/anafold.spice
* The operating point goes straight to gmin stepping, because plain Newton from zero fails on
* the logic. 10 Gohm on every node and the KLU solver made it converge on every corner and
* mismatch sample of the rig benches, where the default solver failed on about one run in five.
.option method=gear reltol=1e-4 noopiter rshunt=1e10 klu

vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vcmo0 VCMO0 0 1.2
rcmo VCMO0 VCMO 1k
vref0 VREF0 0 1.8
rref VREF0 VREF 1k

rinp INP0 INP 200
rinn INN0 INN 200
rphi1 PHI1S PHI1 100
rphi2 PHI2S PHI2 100
rcfg0 CFG0S CFG0 100
rcfg1 CFG1S CFG1 100
rtsel0 TSEL0S TSEL0 100
rtsel1 TSEL1S TSEL1 100
rhold HOLDS HOLD 100

xdut VDD 0 DVDD INP INN VCMO VREF OUTP OUTN TOUT PHI1 PHI2 CFG0 CFG1 TSEL0 TSEL1 HOLD anafold

* SAR DAC load
xsarp OUTP 0 cap_cmim w=36.5u l=36.5u
xsarn OUTN 0 cap_cmim w=36.5u l=36.5u

* The operating point holds the outputs at VCMO and the top-source gate VCMFB at vcmfb_start,
* which each deck sets to the solved VB before its transient: the CMFB capacitors then start
* with their steady charge. VCMFB floats at DC, and the common-mode gain at DC is so high that
* the outputs would otherwise sit at a rail. Both are free from the first time step on.
.param vcmfb_start = {vdd - 1.05}
.ic v(xdut.vcmfb) = {vcmfb_start} v(OUTP) = 1.2 v(OUTN) = 1.2
