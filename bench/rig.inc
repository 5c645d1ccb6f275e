* whole-stage rig: supplies, references, SAR load and the converged start
.include $ROOT/circuit/anafold.spice
* The operating point goes straight to gmin stepping, because plain Newton from zero fails on
* the logic. A 300 Gohm shunt on every node and the KLU solver made it converge on every corner
* and mismatch sample tried, where 1 Tohm failed about one run in fifteen. The shunt also sits on
* the inner gate node of every device instance, and each leaks 8 pA from VCMFB, so a smaller one
* moves the output common mode: 10 Gohm put 7 mV on it with the extracted OTA.
.option method=gear reltol=1e-4 noopiter rshunt=3e11 klu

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

* The top-source gate VCMFB floats at DC. The operating point holds it at vcmfb_start, which each
* deck sets to the solved VB before its transient, and a servo on the outputs holds their common
* mode at VCMO, so the CMFB capacitors start with their steady charge. Both are released at the
* first time step. The common-mode gain at DC is so high that the outputs would otherwise sit at
* a rail; an initial condition on OUTP in place of the servo lost the operating point of about
* one mismatch run in forty.
.param vcmfb_start = {vdd - 1.05}
.ic v(xdut.vcmfb) = {vcmfb_start}
vstart START 0 PWL(0 1 1p 0)
bstartp OUTP 0 I = 1m*v(START)*((v(OUTP) + v(OUTN))/2 - 1.2)
bstartn OUTN 0 I = 1m*v(START)*((v(OUTP) + v(OUTN))/2 - 1.2)
