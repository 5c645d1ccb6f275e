anafold model dc: OTA offset, hold input at the swing ends, common mode, slew current and multiplexer resistance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/anafold.spice
.include $ROOT/bench/held.inc
.include $ROOT/bench/model/blocks.inc

vdd VDD 0 {vdd}
vcmo VCMO 0 1.2
vref VREF 0 1.8
vinp INP 0 1.2
vinn INN 0 1.2
vlo LO 0 0
vhi HI 0 {vdd}

xmid VDD VCMO VREF INP INN LO HI openloop target=0
xhigh VDD VCMO VREF INP INN LO HI openloop target=1.2
xlow VDD VCMO VREF INP INN LO HI openloop target=-1.2
xslewp VDD VCMO VREF INP INN LO HI forced vid=0.8
xslewn VDD VCMO VREF INP INN LO HI forced vid=-0.8
xmux06 VDD LO HI muxon level=0.6
xmux12 VDD LO HI muxon level=1.2
xmux18 VDD LO HI muxon level=1.8

.control
set num_threads=1
op
let vod_mid = v(xmid.outp) - v(xmid.outn)
let vod_high = v(xhigh.outp) - v(xhigh.outn)
let vod_low = v(xlow.outp) - v(xlow.outn)
let offset_mid = v(xmid.xpd) - v(xmid.xnd)
let input_high = v(xhigh.xpd) - v(xhigh.xnd) - offset_mid
let input_low = v(xlow.xpd) - v(xlow.xnd) - offset_mid
let voc_offset = (v(xmid.outp) + v(xmid.outn))/2 - v(VCMO)
let slew_pos = (i(v.xslewn.vop) - i(v.xslewn.von))/2
let slew_neg = (i(v.xslewp.vop) - i(v.xslewp.von))/2
let rmux_06 = 0.01/i(v.xmux06.vt)
let rmux_12 = 0.01/i(v.xmux12.vt)
let rmux_18 = 0.01/i(v.xmux18.vt)
echo "vod_mid = $&vod_mid"
echo "vod_high = $&vod_high"
echo "vod_low = $&vod_low"
echo "offset_mid = $&offset_mid"
echo "input_high = $&input_high"
echo "input_low = $&input_low"
echo "voc_offset = $&voc_offset"
echo "slew_pos = $&slew_pos"
echo "slew_neg = $&slew_neg"
echo "rmux_06 = $&rmux_06"
echo "rmux_12 = $&rmux_12"
echo "rmux_18 = $&rmux_18"
.endc
.end
