anafold noise_mode: input-referred noise of each gain with and without CDS, from .noise in both phases
.include $ROOT/bench/held.inc

.param gain = 2 cds = 0
vdd VDD 0 {vdd}

.subckt modecopy VDD P1 P1B P2 P2B VIN QP QN gain=2 cds=0 sar=1
vcmo0 VCMO0 0 1.2
rcmo VCMO0 VCMO 1k
vref0 VREF0 0 {1.2 + 1.2/gain}
rref VREF0 VREF 1k
vinp0 INP0 0 dc 1.2 ac 1
vinn0 INN0 0 1.2
rinp INP0 INP 200
rinn INN0 INN 200
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XP XN VCMFB VCMFB P1 P1B P2 P2B stage_mode
+ gain={gain} cds={cds} sar={sar}

* noiseless DC paths for the floating nodes, filtered by 1 F
ep EP 0 OUTP 0 1
en EN 0 OUTN 0 1
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP EPF 1meg noisy=0
rn EN ENF 1meg noisy=0
rf EF EFF 1meg noisy=0
cp EPF 0 1
cn ENF 0 1
cf EFF 0 1
rpg EPF XP 100meg noisy=0
rng ENF XN 100meg noisy=0
rfg EFF VCMFB 100meg noisy=0

* The charge frozen on XP when the top plates open is Q = CA (X - PA) + CB (X - PB) + CC (X - PC)
* + Cp X, with 0.75, 0.25 and 2 pF and the 0.35 pF input-node budget for Cp. Phase 2 returns X to
* the virtual ground and leaves Q on the feedback groups, Cf = 1 pF (A and B) at gain two, 0.75 pF
* (A) at four and 3 pF (A, B and C) at one, so the output moves by Q / Cf and the input by
* Q / (G Cf), the sampling capacitance: 2 pF at gain two, 3 pF at one and four.
.param cfeed = {gain == 1 ? 3 : gain == 4 ? 0.75 : 1}
eqp QP 0 VOL = '(0.75*(v(XP) - v(xs.pa)) + 0.25*(v(XP) - v(xs.pb)) + 2*(v(XP) - v(xs.pc)) + 0.35*v(XP))/(gain*cfeed)'
eqn QN 0 VOL = '(0.75*(v(XN) - v(xs.na)) + 0.25*(v(XN) - v(xs.nb)) + 2*(v(XN) - v(xs.nc)) + 0.35*v(XN))/(gain*cfeed)'

* output difference over the gain
ein VIN 0 VOL = '(v(OUTP) - v(OUTN))/gain'
.ends

* With CDS a SAR converting in phase 1 has its DAC off the outputs, which leaves the unity-gain
* loop its widest bandwidth.
vlo LO 0 0
vhi HI 0 {vdd}
xph1 VDD HI LO LO HI VIN1 QP1 QN1 modecopy gain={gain} cds={cds} sar={1 - cds}
xph2 VDD LO HI HI LO VIN2 QP2 QN2 modecopy gain={gain} cds={cds} sar=1

.control
set num_threads=1

* amplification phase: OTA and switch noise at the output as the SAR samples it, over the gain
noise v(VIN2) v.xph2.vinp0 dec 20 1k 1g
set phase2 = $&onoise_total

* sampling phase: the charge frozen on the input nodes, over the sampling capacitance
noise v(QP1,QN1) v.xph1.vinp0 dec 20 1k 10g
let vn_in_phase1_uv = 1e6*onoise_total
let vn_in_phase2_uv = 1e6*$phase2
let vn_in_uv = sqrt(vn_in_phase1_uv^2 + vn_in_phase2_uv^2)
print vn_in_phase1_uv vn_in_phase2_uv vn_in_uv
.endc
.end
