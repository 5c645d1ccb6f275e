anafold mode_loop: differential loop gain of each gain and of the CDS phase 1, Middlebrook double injection
.include $ROOT/bench/held.inc

* With cds = 1 the stage is held in phase 1, where the top-plate switches close the unity-gain
* loop, and sar = 0 takes the SAR load off the outputs, as a SAR converting in that phase does.
.param gain = 2 cds = 0 sar = 1

vdd VDD 0 {vdd}
vcmo0 VCMO0 0 1.2
rcmo VCMO0 VCMO 1k
vref0 VREF0 0 {1.2 + 1.2/gain}
rref VREF0 VREF 1k
vinp INP0 0 1.2
vinn INN0 0 1.2
rinp INP0 INP 200
rinn INN0 INN 200
vp1 P1 0 {cds*vdd}
vp1b P1B 0 {(1 - cds)*vdd}
vp2 P2 0 {(1 - cds)*vdd}
vp2b P2B 0 {cds*vdd}

xs VDD 0 VCMO VREF INP INN OUTP OUTN XPO XNO XPS XNS VCMFB VCMFB P1 P1B P2 P2B stage_mode
+ gain={gain} cds={cds} sar={sar}

* break at the OTA gates: O is the gate side, S the sampler side
vbrkp XPO XPS dc 0 ac 0.5
vbrkn XNO XNS dc 0 ac 0.5 180
iinjp 0 XPO dc 0 ac 0
iinjn 0 XNO dc 0 ac 0

* DC paths for the floating nodes, filtered by 1 F so they drop out of the AC analysis
ep EP 0 OUTP 0 1
en EN 0 OUTN 0 1
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP EPF 1meg noisy=0
rn EN ENF 1meg noisy=0
rf EF EFF 1meg noisy=0
cp EPF 0 1
cn ENF 0 1
cf EFF 0 1
rpg EPF XPS 100meg noisy=0
rng ENF XNS 100meg noisy=0
rfg EFF VCMFB 100meg noisy=0

.control
set num_threads=1
ac dec 20 100k 1g
let vx = v(XPO) - v(XNO)
let vy = v(XPS) - v(XNS)
let tv = -vy/vx
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 100k 1g
let iy = i(vbrkp) - i(vbrkn)
let ix = 1 - iy
let ti = iy/ix

* the loop gain from the two runs
.include $ROOT/bench/loop_gain.inc
let tv2 = ac1.tv
let t = loopgain(tv2, ti)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_hz when tmag=1
meas ac phase_deg find tph at=fc_hz
meas ac loop_100k_db find vdb(t) at=100k
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
