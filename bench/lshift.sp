level shifter bench
.csparam vsup={vdd}
.csparam vcore={dvdd}
.option method=gear reltol=1e-4

* each cell has supplies of its own, so that its static current is read alone
vvdd_load vdd_load 0 {vdd}
vvdd_phase vdd_phase 0 {vdd}
vdvdd_phase dvdd_phase 0 {dvdd}
vvdd_static vdd_static 0 {vdd}
vdvdd_static dvdd_static 0 {dvdd}

* input rises at 100 ns and falls at 400 ns
vin_phase in_phase 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0)
vin_static in_static 0 pwl(0 0 100n 0 101n {dvdd} 400n {dvdd} 401n 0)
rin_phase in_phase a_phase 100
rin_static in_static a_static 100

xphase dvdd_phase vdd_phase 0 a_phase y_phase yb_phase lshift
xstatic dvdd_static vdd_static 0 a_static y_static yb_static lshift_static

* a minimum control gate and wiring on each output
.subckt gate_load VDD IN
xn out IN 0 0 sg13_hv_nmos w=0.5u l=0.45u
xp out IN VDD VDD sg13_hv_pmos w=1.2u l=0.45u
xwire IN 0 cparasitic c=10f
.ends
xload_y_phase vdd_load y_phase gate_load
xload_yb_phase vdd_load yb_phase gate_load
xload_y_static vdd_load y_static gate_load
xload_yb_static vdd_load yb_static gate_load

.control
set num_threads=1
save a_phase y_phase yb_phase a_static y_static yb_static
save i(vvdd_phase) i(vdvdd_phase) i(vin_phase) i(vvdd_static) i(vdvdd_static) i(vin_static)
tran 0.05n 700n 0 1n

let half = vsup/2
let half_in = vcore/2
let low10 = 0.1*vsup
let high90 = 0.9*vsup

foreach cell phase static
  let bad_$cell = 0

* delays from the input pin
  let tin_rise = -1
  let tin_fall = -1
  meas tran tin_rise when v(a_$cell)=$&half_in rise=1
  meas tran tin_fall when v(a_$cell)=$&half_in fall=1
  let ty_rise = -1
  let ty_fall = -1
  let tyb_rise = -1
  let tyb_fall = -1
  meas tran ty_rise when v(y_$cell)=$&half rise=1
  meas tran ty_fall when v(y_$cell)=$&half fall=1
  meas tran tyb_rise when v(yb_$cell)=$&half rise=1
  meas tran tyb_fall when v(yb_$cell)=$&half fall=1
  if tin_rise < 0 or tin_fall < 0 or ty_rise < 0 or ty_fall < 0 or tyb_rise < 0 or tyb_fall < 0
    let bad_$cell = bad_$cell + 1
    echo "$cell: an edge is missing"
  end
  let y_rise_ns = (ty_rise - tin_rise)*1e9
  let yb_fall_ns = (tyb_fall - tin_rise)*1e9
  let y_fall_ns = (ty_fall - tin_fall)*1e9
  let yb_rise_ns = (tyb_rise - tin_fall)*1e9
  compose delays values $&y_rise_ns $&yb_fall_ns $&y_fall_ns $&yb_rise_ns
  let delay_ns = vecmax(delays)

* 10 to 90 percent edges of both outputs, each crossing half of vdd exactly twice
  let edge_ns = 0
  foreach out y yb
    let wave = v({$out}_$cell)
    let npoints = length(wave)
    let early = wave[0,npoints-2]
    let late = wave[1,npoints-1]
    let crossings = floor(mean((early lt half)*(late ge half) + (early ge half)*(late lt half))*(npoints-1) + 0.5)
    if crossings <> 2
      let bad_$cell = bad_$cell + 1
      echo "$cell: $out crosses half of vdd $&crossings times"
    end
    let r10 = -1
    let r90 = -1
    let f90 = -1
    let f10 = -1
    meas tran r10 when v({$out}_$cell)=$&low10 rise=1
    meas tran r90 when v({$out}_$cell)=$&high90 rise=1
    meas tran f90 when v({$out}_$cell)=$&high90 fall=1
    meas tran f10 when v({$out}_$cell)=$&low10 fall=1
    if r10 < 0 or r90 < 0 or f90 < 0 or f10 < 0
      let bad_$cell = bad_$cell + 1
    end
    let rise_ns = (r90 - r10)*1e9
    let fall_ns = (f10 - f90)*1e9
    compose edges values $&edge_ns $&rise_ns $&fall_ns
    let edge_ns = vecmax(edges)
  end

* levels and static currents in the last 100 ns of each state
  let high_min = vsup
  let low_max = 0
  let idd_na = -1
  let idvdd_na = -1
  foreach from 250n 600n
    let to = $from + 100n
    foreach out y yb
      let vmin = -100
      let vmax = -100
      meas tran vmin min v({$out}_$cell) from=$from to=$&to
      meas tran vmax max v({$out}_$cell) from=$from to=$&to
      if vmin < -10 or vmax < -10
        let bad_$cell = bad_$cell + 1
      end
      if vmax > half
        if vmin < high_min
          let high_min = vmin
        end
      else
        if vmax > low_max
          let low_max = vmax
        end
      end
    end
    let idd = 1
    let idvdd = 1
    let iin = 1
    meas tran idd avg i(vvdd_$cell) from=$from to=$&to
    meas tran idvdd avg i(vdvdd_$cell) from=$from to=$&to
    meas tran iin avg i(vin_$cell) from=$from to=$&to
    if idd > 0.5 or idvdd > 0.5 or iin > 0.5
      let bad_$cell = bad_$cell + 1
    end
    if abs(idd)*1e9 > idd_na
      let idd_na = abs(idd)*1e9
    end
    if (abs(idvdd) + abs(iin))*1e9 > idvdd_na
      let idvdd_na = (abs(idvdd) + abs(iin))*1e9
    end
  end
  let swing_pct = 100*(high_min - low_max)/vsup

* polarity: y follows the input
  let level_y = -100
  meas tran level_y find v(y_$cell) at=300n
  if level_y < half
    let bad_$cell = bad_$cell + 1
    echo "$cell: y is not high with the input high"
  end

* figures
  if bad_$cell > 0
    echo "$cell: figures not measured"
  else
    echo "{$cell}_y_rise_ns = $&y_rise_ns"
    echo "{$cell}_yb_fall_ns = $&yb_fall_ns"
    echo "{$cell}_y_fall_ns = $&y_fall_ns"
    echo "{$cell}_yb_rise_ns = $&yb_rise_ns"
    echo "{$cell}_delay_ns = $&delay_ns"
    echo "{$cell}_edge_ns = $&edge_ns"
    echo "{$cell}_swing_pct = $&swing_pct"
    echo "{$cell}_idd_na = $&idd_na"
    echo "{$cell}_idvdd_na = $&idvdd_na"
  end
end
.endc
.end
