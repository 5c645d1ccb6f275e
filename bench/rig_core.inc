* whole-stage rig: supplies, references, mode pins and the converged start
.include $ROOT/circuit/anafold.spice
* The operating point goes straight to gmin stepping, because plain Newton from zero fails on
* the logic. A 300 Gohm shunt on every node and the KLU solver made it converge on every corner
* and mismatch sample tried, where 1 Tohm failed about one run in fifteen. The shunt also sits on
* the inner gate node of every device instance, and each leaks 8 pA from VCMFB, so a smaller one
* moves the output common mode: 10 Gohm put 7 mV on it with the extracted OTA. One of the two
* operating points, most often the second with VCMFB held at the solved VB, failed in about one
* mismatch run in forty-five with gmin stepped down tenfold at a time; threefold steps converged
* in every one of those runs.
.option method=gear reltol=1e-4 noopiter rshunt=3e11 klu gminfactor=3

vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vcmo0 VCMO0 0 1.2
rcmo VCMO0 VCMO 1k
* the mode of a run, and VREF at VCMO + 1.2 V / gain as the tester sets it
.param gain = 2 cds = 0 gain_next = 0 cds_next = -1 t_next = 1
vref0 VREF0 0 {1.2 + 1.2/gain}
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
* a bench that changes the gain or CDS sets gain_next or cds_next and the time t_next
.param gain_later = {gain_next == 0 ? gain : gain_next}
.param cds_later = {cds_next < 0 ? cds : cds_next}
vgain0 GAIN0S 0 PWL(0 {gain == 4 ? dvdd : 0} {t_next} {gain == 4 ? dvdd : 0} {t_next + 1n} {gain_later == 4 ? dvdd : 0})
vgain1 GAIN1S 0 PWL(0 {gain == 1 ? dvdd : 0} {t_next} {gain == 1 ? dvdd : 0} {t_next + 1n} {gain_later == 1 ? dvdd : 0})
vcds CDSS 0 PWL(0 {cds * dvdd} {t_next} {cds * dvdd} {t_next + 1n} {cds_later * dvdd})
rgain0 GAIN0S GAIN0 100
rgain1 GAIN1S GAIN1 100
rcds CDSS CDS 100

xdut VDD 0 DVDD INP INN VCMO VREF OUTP OUTN TOUT PHI1 PHI2 CFG0 CFG1 TSEL0 TSEL1 HOLD GAIN0 GAIN1 CDS anafold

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

* The mode register in control holds its state through phase 1, in which every run starts, so
* the operating point is given the state of the mode pins.
.ic v(xdut.xctl.g0q) = {gain == 4 ? vdd : 0}
.ic v(xdut.xctl.g1q) = {gain == 1 ? vdd : 0}
.ic v(xdut.xctl.cdsq) = {cds * vdd}
