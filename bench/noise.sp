anafold noise: differential output noise estimate from .noise in both phases, sampled kT/C included
.include $ROOT/bench/held.inc

vdd VDD 0 {vdd}

.subckt noisecopy VDD P1 P1B P2 P2B OUTP OUTN QP QN
vcmo0 VCMO0 0 1.2
rcmo VCMO0 VCMO 1k
vref0 VREF0 0 1.8
rref VREF0 VREF 1k
vinp0 INP0 0 dc 1.2 ac 1
vinn0 INN0 0 1.2
rinp INP0 INP 200
rinn INN0 INN 200
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XP XN VCMFB VCMFB P1 P1B P2 P2B stage_held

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

* charge on each OTA input node over Cf, noiseless: (Cs (X - B) + Cf (X - F) + Cp X) / Cf,
* with Cs 2 pF (group C), Cf 1 pF (groups A and B) and the 0.35 pF input-node budget for Cp
eqp QP 0 VOL = '2*(v(XP) - v(xs.pc)) + 0.75*(v(XP) - v(xs.pa)) + 0.25*(v(XP) - v(xs.pb)) + 0.35*v(XP)'
eqn QN 0 VOL = '2*(v(XN) - v(xs.nc)) + 0.75*(v(XN) - v(xs.na)) + 0.25*(v(XN) - v(xs.nb)) + 0.35*v(XN)'
.ends

vlo LO 0 0
vhi HI 0 {vdd}
xph1 VDD HI LO LO HI OUTP1 OUTN1 QP1 QN1 noisecopy
xph2 VDD LO HI HI LO OUTP2 OUTN2 QP2 QN2 noisecopy

.control
set num_threads=1

* amplification phase: OTA and switch noise at the output, as the SAR samples it
noise v(OUTP2,OUTN2) v.xph2.vinp0 dec 20 1k 1g
set phase2 = $&onoise_total

* sampling phase: the input-node charge frozen when the top-plate switches open, as it
* reaches the output over Cf in the next amplification
noise v(QP1,QN1) v.xph1.vinp0 dec 20 1k 10g
let vn_phase1 = onoise_total
let vn_phase2 = $phase2

let vn_uvrms = 1e6*sqrt(vn_phase1^2 + vn_phase2^2)
let vn_phase1_uv = 1e6*vn_phase1
let vn_phase2_uv = 1e6*vn_phase2
print vn_phase1_uv vn_phase2_uv vn_uvrms
.endc
.end
