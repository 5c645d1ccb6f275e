anafold gain_sweep: open-loop differential gain against the differential output level, for the datasheet
.include $ROOT/bench/held.inc

vdd VDD 0 {vdd}
vcmo VCMO 0 1.2
vref VREF 0 1.8
vinp INP 0 1.2
vinn INN 0 1.2
vp1 P1 0 0
vp1b P1B 0 {vdd}
vp2 P2 0 {vdd}
vp2b P2B 0 0

* the open-loop setup of the ota_ac bench with one copy, its target stepped from the control block;
* the common-mode loop is closed at AC through the VCMFB servo, as there
.subckt openloop VDD VCMO VREF INP INN P1 P1B P2 P2B OUTP OUTN target=0
xs VDD 0 VCMO VREF INP INN OUTP OUTN XP XN XPS XNS VCMFB VCMFB P1 P1B P2 P2B stage_held
vacp XP XPD dc 0 ac 0.5
vacn XN XND dc 0 ac 0.5 180
ep EP 0 VOL = 'v(OUTP) - target/2'
en EN 0 VOL = 'v(OUTN) + target/2'
ef EF 0 VOL = 'v(xs.vb) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
rp EP XPD 1meg noisy=0
rn EN XND 1meg noisy=0
rf EF EFF 1meg noisy=0
rfg EFF VCMFB 100meg noisy=0
cxp XPD 0 1
cxn XND 0 1
rxps XPS VCMO 1 noisy=0
rxns XNS VCMO 1 noisy=0
.ends

.param level = 0
xol VDD VCMO VREF INP INN P1 P1B P2 P2B OUTP OUTN openloop target={level}

.control
set num_threads=1
echo "target vod gain_re gain_im" > gain_sweep.dat
set magnitudes = ( )
foreach target -1.2 -1.1 -1.0 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam level = $target
  reset
  op
  let vodc = v(OUTP) - v(OUTN)
  set vod_text = "$&vodc"

  * 1 V differential at the gates, so the output is the gain
  ac lin 1 1 1
  let gain = v(OUTP) - v(OUTN)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "$target $vod_text $&gain_re $&gain_im" >> gain_sweep.dat
  let magnitude = mag(gain)
  set magnitudes = ( $magnitudes $&magnitude )
end

* compose reads a list of negative numbers as one difference, so the magnitudes are kept
compose sweep values $magnitudes
let lowest_db = db(vecmin(sweep))
print lowest_db
.endc
.end
