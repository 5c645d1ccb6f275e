switch control and level shifter bench
.csparam vsup={vdd}
.csparam vcore={dvdd}

* supplies
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* core-level inputs
* cfg and tsel step through 00, 01, 10, 11 in phase 2 of the first four cycles
* hold rises in phase 1 of cycle 4, falls in phase 1 of cycle 5, then rises and falls again
* inside phase 2 of cycle 5
* from cycle 7 on the gain code and cds step through the seven other states, each set in the
* middle of a phase 2, late in phase 1 (cycles 8 and 10) or under a hold pulse inside phase 1
* (cycle 12), and cfg steps on in each phase 2
* cycle 11 has a hold pulse inside phase 1 as well
vphi1 phi1_in 0 pulse(0 {dvdd} 0 1n 1n 239n 500n)
vphi2 phi2_in 0 pulse(0 {dvdd} 250n 1n 1n 239n 500n)
vcfg0 cfg0_in 0 pwl(0 0 350n 0 351n {dvdd} 850n {dvdd} 851n 0 1350n 0 1351n {dvdd}
+ 3350n {dvdd} 3351n 0 3850n 0 3851n {dvdd} 4350n {dvdd} 4351n 0 4850n 0 4851n {dvdd}
+ 5350n {dvdd} 5351n 0 5850n 0 5851n {dvdd} 6350n {dvdd} 6351n 0)
vcfg1 cfg1_in 0 pwl(0 0 850n 0 851n {dvdd} 3350n {dvdd} 3351n 0 4350n 0 4351n {dvdd}
+ 6350n {dvdd} 6351n 0)
vtsel0 tsel0_in 0 pwl(0 0 350n 0 351n {dvdd} 850n {dvdd} 851n 0 1350n 0 1351n {dvdd})
vtsel1 tsel1_in 0 pwl(0 0 850n 0 851n {dvdd})
vhold hold_in 0 pwl(0 0 2100n 0 2101n {dvdd} 2600n {dvdd} 2601n 0 2800n 0 2801n {dvdd} 2900n {dvdd} 2901n 0
+ 5600n 0 5601n {dvdd} 5650n {dvdd} 5651n 0 6100n 0 6101n {dvdd} 6150n {dvdd} 6151n 0)
vgain0 gain0_in 0 pwl(0 0 3350n 0 3351n {dvdd} 3850n {dvdd} 3851n 0 4200n 0 4201n {dvdd}
+ 4850n {dvdd} 4851n 0 5200n 0 5201n {dvdd} 5850n {dvdd} 5851n 0 6120n 0 6121n {dvdd})
vgain1 gain1_in 0 pwl(0 0 3850n 0 3851n {dvdd} 4850n {dvdd} 4851n 0 5850n 0 5851n {dvdd})
vcds cds_in 0 pwl(0 0 3850n 0 3851n {dvdd} 4200n {dvdd} 4201n 0 4850n 0 4851n {dvdd}
+ 5850n {dvdd} 5851n 0 6120n 0 6121n {dvdd})
rphi1 phi1_in phi1_a 100
rphi2 phi2_in phi2_a 100
rcfg0 cfg0_in cfg0_a 100
rcfg1 cfg1_in cfg1_a 100
rtsel0 tsel0_in tsel0_a 100
rtsel1 tsel1_in tsel1_a 100
rhold hold_in hold_a 100
rgain0 gain0_in gain0_a 100
rgain1 gain1_in gain1_a 100
rcds cds_in cds_a 100

* level shifters
xlphi1 dvdd vdd 0 phi1_a phi1 phi1_b lshift
xlphi2 dvdd vdd 0 phi2_a phi2 phi2_b lshift
xlcfg0 dvdd vdd 0 cfg0_a cfg0 cfg0_b lshift_static
xlcfg1 dvdd vdd 0 cfg1_a cfg1 cfg1_b lshift_static
xltsel0 dvdd vdd 0 tsel0_a tsel0 tsel0_b lshift_static
xltsel1 dvdd vdd 0 tsel1_a tsel1 tsel1_b lshift_static
xlhold dvdd vdd 0 hold_a hold hold_b lshift_static
xlgain0 dvdd vdd 0 gain0_a gain0 gain0_b lshift_static
xlgain1 dvdd vdd 0 gain1_a gain1 gain1_b lshift_static
xlcds dvdd vdd 0 cds_a cds cds_b lshift_static

* control
xctl vdd 0 phi1 phi2 cfg0 cfg1 tsel0 tsel1 hold gain0 gain1 cds p1e p1eb p2 p2b
+ p1c p1cb p1o p1ob bo bob bc bcb co cob cc ccb
+ sip sipb scp scpb srp srpb sin sinb scn scnb srn srnb
+ fip fipb fcp fcpb frp frpb fin finb fcn fcnb frn frnb sp spb sn snb control

* mode register at the pin levels, as the stage benches set it
.ic v(xctl.g0q)=0 v(xctl.g1q)=0 v(xctl.cdsq)=0

* switch loads
xcp1e p1e 0 cparasitic c=300f
xcp1eb p1eb 0 cparasitic c=300f
xcp2 p2 0 cparasitic c=300f
xcp2b p2b 0 cparasitic c=300f
xcsip sip 0 cparasitic c=50f
xcsipb sipb 0 cparasitic c=50f
xcscp scp 0 cparasitic c=50f
xcscpb scpb 0 cparasitic c=50f
xcsrp srp 0 cparasitic c=50f
xcsrpb srpb 0 cparasitic c=50f
xcsin sin 0 cparasitic c=50f
xcsinb sinb 0 cparasitic c=50f
xcscn scn 0 cparasitic c=50f
xcscnb scnb 0 cparasitic c=50f
xcsrn srn 0 cparasitic c=50f
xcsrnb srnb 0 cparasitic c=50f
xcp1c p1c 0 cparasitic c=100f
xcp1cb p1cb 0 cparasitic c=100f
xcp1o p1o 0 cparasitic c=100f
xcp1ob p1ob 0 cparasitic c=100f
xcbo bo 0 cparasitic c=150f
xcbob bob 0 cparasitic c=150f
xcbc bc 0 cparasitic c=150f
xcbcb bcb 0 cparasitic c=150f
xcco co 0 cparasitic c=150f
xccob cob 0 cparasitic c=150f
xccc cc 0 cparasitic c=150f
xcccb ccb 0 cparasitic c=150f
xcfip fip 0 cparasitic c=60f
xcfipb fipb 0 cparasitic c=60f
xcfcp fcp 0 cparasitic c=60f
xcfcpb fcpb 0 cparasitic c=60f
xcfrp frp 0 cparasitic c=60f
xcfrpb frpb 0 cparasitic c=60f
xcfin fin 0 cparasitic c=60f
xcfinb finb 0 cparasitic c=60f
xcfcn fcn 0 cparasitic c=60f
xcfcnb fcnb 0 cparasitic c=60f
xcfrn frn 0 cparasitic c=60f
xcfrnb frnb 0 cparasitic c=60f
xcsp sp 0 cparasitic c=30f
xcspb spb 0 cparasitic c=30f
xcsn sn 0 cparasitic c=30f
xcsnb snb 0 cparasitic c=30f

* plain newton from zero fails on this netlist at some corners, so the operating point
* starts with gmin stepping, and the state it reaches is checked at time 0 below
.option method=gear noopiter

.control
set num_threads=1
save p1e p1eb p2 p2b p1c p1cb p1o p1ob bo bob bc bcb co cob cc ccb
save sip sipb scp scpb srp srpb sin sinb scn scnb srn srnb
save fip fipb fcp fcpb frp frpb fin finb fcn fcnb frn frnb sp spb sn snb i(vvdd)
* the step limit only thins the flat parts of the phases
tran 1n 7u 0 5n

let half = vsup/2
let baddecode = 0
let badedges = 0
let badgap = 0
let baddelay = 0
let badidd = 0

* decode
* phase 0 is the reset state at the operating point, 1 is delayed phase 1, 2 is phase 2
* mode is the gain code gain1 gain0 in effect
* the last nine checks run from a mode change to the end of its phase, or over the phase 2
* after a change in phase 1, and every output must hold its level throughout
compose tstart values 0 200n 450n 700n 950n 1200n 1450n 1700n 1950n 2200n 2450n 2700n 2850n 2950n 3050n
+ 3700n 3950n 4150n 4450n 4700n 4950n 5150n 5450n 5580n 5625n 5700n 5950n 6080n 6125n 6200n 6450n 6700n 6950n
+ 3350n 3850n 4200n 4258n 4850n 5200n 5258n 5850n 6121n
compose tstop values 0 200n 450n 700n 950n 1200n 1450n 1700n 1950n 2200n 2450n 2700n 2850n 2950n 3050n
+ 3700n 3950n 4150n 4450n 4700n 4950n 5150n 5450n 5580n 5625n 5700n 5950n 6080n 6125n 6200n 6450n 6700n 6950n
+ 3485n 3985n 4238n 4485n 4985n 5238n 5485n 5985n 6148n
compose phasecode values 0 1 2 1 2 1 2 1 2 2 2 1 2 2 1
+ 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2
+ 2 2 1 2 2 1 2 2 2
compose cfgcode values 0 0 1 1 2 2 3 3 3 3 3 3 3 3 3
+ 0 1 1 2 2 3 3 2 2 2 2 3 3 3 3 0 0 0
+ 0 1 1 2 3 3 2 3 3
compose tselcode values 0 0 1 1 2 2 3 3 3 3 3 3 3 3 3
+ 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
+ 3 3 3 3 3 3 3 3 3
compose modecode values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 1 1 2 2 3 3 0 0 1 1 1 1 2 2 3 3 3 3
+ 0 1 2 2 3 0 0 1 2
compose cdscode values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 1 1 0 0 1 1 1 1 1 1 0 0 1 1 1 1
+ 0 0 1 1 0 1 1 1 0
let ph1 = phasecode eq 1
let ph2 = phasecode eq 2
let four = modecode eq 1
let one = modecode eq 2
let two = 1 - four - one
let e_p1e = ph1
let e_p2 = ph2
let e_p1c = ph1*(1 - cdscode)
let e_p1o = ph1*cdscode
let e_bo = ph2*(1 - four)
let e_bc = ph2*four
let e_co = ph2*one
let e_cc = ph2*(1 - one)
let e_sip = ph1*(cfgcode eq 0)
let e_scp = ph1*((cfgcode eq 1) + (cfgcode eq 3))
let e_srp = ph1*(cfgcode eq 2)
let e_sin = ph1*(cfgcode eq 0)
let e_scn = ph1*((cfgcode eq 1) + (cfgcode eq 2))
let e_srn = ph1*(cfgcode eq 3)
let e_fip = (1 - two)*e_sip
let e_fcp = (1 - two)*e_scp + two*ph1
let e_frp = (1 - two)*e_srp
let e_fin = (1 - two)*e_sin
let e_fcn = (1 - two)*e_scn + two*ph1
let e_frn = (1 - two)*e_srn
let e_sp = tselcode eq 1
let e_sn = tselcode eq 2
let e_p1eb = 1 - e_p1e
let e_p2b = 1 - e_p2
let e_p1cb = 1 - e_p1c
let e_p1ob = 1 - e_p1o
let e_bob = 1 - e_bo
let e_bcb = 1 - e_bc
let e_cob = 1 - e_co
let e_ccb = 1 - e_cc
let e_sipb = 1 - e_sip
let e_scpb = 1 - e_scp
let e_srpb = 1 - e_srp
let e_sinb = 1 - e_sin
let e_scnb = 1 - e_scn
let e_srnb = 1 - e_srn
let e_fipb = 1 - e_fip
let e_fcpb = 1 - e_fcp
let e_frpb = 1 - e_frp
let e_finb = 1 - e_fin
let e_fcnb = 1 - e_fcn
let e_frnb = 1 - e_frn
let e_spb = 1 - e_sp
let e_snb = 1 - e_sn

let errors = 0
let ncheck = length(tstart)
let i = 0
while i < ncheck
  let tnow = tstart[i]
  let tend = tstop[i]
  foreach sig p1e p1eb p2 p2b p1c p1cb p1o p1ob bo bob bc bcb co cob cc ccb sip sipb scp scpb srp srpb sin sinb scn scnb srn srnb fip fipb fcp fcpb frp frpb fin finb fcn fcnb frn frnb sp spb sn snb
    let low = -1e3
    let high = -1e3
    if tend > tnow
      meas tran low min v($sig) from=$&tnow to=$&tend
      meas tran high max v($sig) from=$&tnow to=$&tend
    else
      meas tran low find v($sig) at=$&tnow
      let high = low
    end
    if low < -100
      let baddecode = baddecode + 1
    end
    if high < -100
      let baddecode = baddecode + 1
    end
    let wanted = e_$sig
    let want = wanted[i]
    if want > 0.5
      if low < 0.9*vsup
        let errors = errors + 1
        echo "decode error at $&tnow: $sig low"
      end
    else
      if high > 0.1*vsup
        let errors = errors + 1
        echo "decode error at $&tnow: $sig high"
      end
    end
  end
  let i = i + 1
end

* edge lists
* any1 is high while any phase-1 output is high, any2 while any phase-2 output is high,
* and top while any top-plate output is high
let w_p1e = v(p1e)
let w_p2 = v(p2)
foreach sig p1c p1o bo bc co cc sip scp srp sin scn srn fip fcp frp fin fcn frn
  let w_$sig = v($sig)
end
let any1 = w_p1e
foreach sig p1c p1o sip scp srp sin scn srn fip fcp frp fin fcn frn
  let any1 = (any1 + w_$sig + abs(any1 - w_$sig))/2
end
let w_any1 = any1
let any2 = w_p2
foreach sig bo bc co cc
  let any2 = (any2 + w_$sig + abs(any2 - w_$sig))/2
end
let w_any2 = any2
let top = w_p1e
foreach sig p1c p1o
  let top = (top + w_$sig + abs(top - w_$sig))/2
end
let w_top = top

let maxedges = 40
foreach sig p1e p2 sip scp srp sin scn srn fip fcp frp fin fcn frn any1 any2 top
  let wave = w_$sig
  let npoints = length(wave)
  let early = wave[0,npoints-2]
  let late = wave[1,npoints-1]
  let nrise = floor(mean((early lt half)*(late ge half))*(npoints-1) + 0.5)
  let nfall = floor(mean((early ge half)*(late lt half))*(npoints-1) + 0.5)
  foreach dir rise fall
    let nedge = n$dir
    if nedge > maxedges
      let badedges = badedges + 1
      echo "too many $dir edges on $sig"
      let nedge = maxedges
    end
    let edges = unitvec(maxedges)*0 - 1
    let n = 0
    while n < nedge
      let count = n + 1
      let tedge = -1
      meas tran tedge when w_$sig=$&half $dir=$&count
      if tedge < 0
        let badedges = badedges + 1
      end
      let edges[n] = tedge
      let n = n + 1
    end
    let $dir$sig = edges
    let n$dir$sig = nedge
  end
end

* every phase change of the run must show up
if nriseany2 < 16
  let badedges = badedges + 1
  echo "too few phase-2 edges"
end
if nriseany1 < 16
  let badedges = badedges + 1
  echo "too few phase-1 edges"
end
let nselfall = nfallsip + nfallscp + nfallsrp + nfallsin + nfallscn + nfallsrn
let nselfall = nselfall + nfallfip + nfallfcp + nfallfrp + nfallfin + nfallfcn + nfallfrn
if nselfall < 64
  let baddelay = baddelay + 1
  echo "too few selection edges"
end

* non-overlap
* at each rising edge the gap is taken to the last fall of the other phase, or to its
* next fall when the other phase is still high
let gapmin = 1
let pass = 0
while pass < 2
  if pass = 0
    let rises = riseany2
    let nrises = nriseany2
    let falls = fallany1
    let w_other = w_any1
  else
    let rises = riseany1
    let nrises = nriseany1
    let falls = fallany2
    let w_other = w_any2
  end
  let k = 0
  while k < nrises
    let tedge = rises[k]
    let level = -1e3
    meas tran level find w_other at=$&tedge
    if level < -100
      let badgap = badgap + 1
    end
    if level > half
      let tother = -1
      meas tran tother when w_other=$&half fall=1 td=$&tedge
      if tother < 0
        let badgap = badgap + 1
      end
      let gap = tedge - tother
    else
      let before = (falls lt tedge)*falls - (falls ge tedge)
      let tother = vecmax(before)
      let gap = 1
      if tother > 0
        let gap = tedge - tother
      end
    end
    if gap < gapmin
      let gapmin = gap
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* an overlap away from the edges counts as a negative gap of its own length
let both = (w_any1 gt half)*(w_any2 gt half)
let overlap = -1
meas tran overlap integ both
if overlap < 0
  let badgap = badgap + 1
end
if overlap > 0
  if -overlap < gapmin
    let gapmin = -overlap
  end
end

* selection delay after the top-plate outputs
let delaymin = 1
let falls = falltop
foreach sig sip scp srp sin scn srn fip fcp frp fin fcn frn
  let sel = fall$sig
  let k = 0
  while k < nfall$sig
    let tedge = sel[k]
    let level = -1e3
    meas tran level find w_top at=$&tedge
    if level < -100
      let baddelay = baddelay + 1
    end
    if level > half
      let tother = -1
      meas tran tother when w_top=$&half fall=1 td=$&tedge
      if tother < 0
        let baddelay = baddelay + 1
      end
      let delay = tedge - tother
    else
      let before = (falls lt tedge)*falls - (falls ge tedge)
      let tother = vecmax(before)
      let delay = 1
      if tother > 0
        let delay = tedge - tother
      end
    end
    if delay < delaymin
      let delaymin = delay
    end
    let k = k + 1
  end
end

* supply current over cycles 1 to 3
let iavg = 1e3
meas tran iavg avg i(vvdd) from=500n to=2000n
if iavg > 1
  let badidd = badidd + 1
end

* figures
* a figure with a failed measurement is left out, so the run cannot pass on it
let badgap = badgap + badedges
let baddelay = baddelay + badedges
if baddecode > 0
  echo "decode_errors not measured"
else
  echo "decode_errors = $&errors"
end
if badgap > 0
  echo "nonoverlap_ns not measured"
else
  let nonoverlap_ns = gapmin*1e9
  echo "nonoverlap_ns = $&nonoverlap_ns"
end
if baddelay > 0
  echo "p1_delay_ns not measured"
else
  let p1_delay_ns = delaymin*1e9
  echo "p1_delay_ns = $&p1_delay_ns"
end
if badidd > 0
  echo "idd_ua not measured"
else
  let idd_ua = -iavg*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
