anafold model ac: gain, GBW, capacitances, held output resistance and common-mode loop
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

xmid VDD VCMO VREF INP INN LO HI openloop target=0 drive=0.5
xhigh VDD VCMO VREF INP INN LO HI openloop target=1.2 drive=0.5
xlow VDD VCMO VREF INP INN LO HI openloop target=-1.2 drive=0.5
xload VDD VCMO VREF INP INN LO HI openloop target=0 load=0.5
xloadh VDD VCMO VREF INP INN LO HI openloop target=1.2 load=0.5
xloadl VDD VCMO VREF INP INN LO HI openloop target=-1.2 load=0.5
xheld VDD VCMO VREF INP INN LO HI closed
xcm1v VDD VCMO VREF INP INN HI LO LO HI cmloop vac=1
xcm1i VDD VCMO VREF INP INN HI LO LO HI cmloop iac=1
xcm2v VDD VCMO VREF INP INN LO HI HI LO cmloop vac=1
xcm2i VDD VCMO VREF INP INN LO HI HI LO cmloop iac=1
xcs VDD LO HI HI LO LO HI plates inac=1
xcf VDD LO HI LO HI HI LO plates outac=1
xcx VDD LO HI LO HI HI LO plates xac=1
xca VDD LO HI plates_four outac=1

.control
set num_threads=1
ac dec 20 1 1g
let w = 2*pi*real(frequency)
let am = v(xmid.outp) - v(xmid.outn)
let ah = v(xhigh.outp) - v(xhigh.outn)
let al = v(xlow.outp) - v(xlow.outn)
meas ac gain_db find vdb(am) at=1
meas ac gain_high_db find vdb(ah) at=1
meas ac gain_low_db find vdb(al) at=1
let gmag = mag(am)
meas ac ugf_hz when gmag=1

* GBW and capacitances well above the dominant pole and well below the others
* group C samples at a gain of two (cs), A and B feed back (cf), and A alone at a gain of four (ca)
let gbw = real(frequency)*gmag
let vload = v(xload.outp) - v(xload.outn)
let cload = imag(1/vload)/w
let cgate = -imag(i(v.xmid.vacp))/(0.5*w)
let cs = imag(i(v.xcs.vx))/w
let cf = imag(i(v.xcf.vx))/w
let cx = -imag(i(v.xcx.vx))/w
let ca = imag(i(v.xca.vx))/w
meas ac gbw_hz find gbw at=1meg
meas ac cload_f find cload at=1meg
meas ac cgate_f find cgate at=1meg
meas ac cs_f find cs at=1meg
meas ac cf_f find cf at=1meg
meas ac cx_f find cx at=1meg
meas ac ca_f find ca at=1meg

* The output moves the OTA's folding nodes and with them the charge on its gates, so the
* feedback capacitance is read from both the sampler and the gates, as charge per output volt.
let ifeed = i(v.xload.vxps) - i(v.xload.vxns) + i(v.xload.vacp) - i(v.xload.vacn)
let cfeed = imag(ifeed/vload)/w
meas ac cfeed_f find cfeed at=1meg
let ifeedh = i(v.xloadh.vxps) - i(v.xloadh.vxns) + i(v.xloadh.vacp) - i(v.xloadh.vacn)
let cfeedh = imag(ifeedh/(v(xloadh.outp) - v(xloadh.outn)))/w
meas ac cfeed_high_f find cfeedh at=1meg
let ifeedl = i(v.xloadl.vxps) - i(v.xloadl.vxns) + i(v.xloadl.vacp) - i(v.xloadl.vacn)
let cfeedl = imag(ifeedl/(v(xloadl.outp) - v(xloadl.outn)))/w
meas ac cfeed_low_f find cfeedl at=1meg

* 100 kHz is far above the DC paths and far below the loop bandwidth
let rheld = real(v(xheld.outp))
let rcross = real(v(xheld.outn))
meas ac rheld_ohm find rheld at=100k
meas ac rcross_ohm find rcross at=100k

* common-mode loop gain by double injection, as cm_loop
.include $ROOT/bench/loop_gain.inc
let tv1 = -v(xcm1v.vcmfbs)/v(xcm1v.vcmfbo)
let tv2 = -v(xcm2v.vcmfbs)/v(xcm2v.vcmfbo)
let ti1 = i(v.xcm1i.vbrk)/(1 - i(v.xcm1i.vbrk))
let ti2 = i(v.xcm2i.vbrk)/(1 - i(v.xcm2i.vbrk))
let t1 = loopgain(tv1, ti1)
let t2 = loopgain(tv2, ti2)
let m1 = mag(t1)
let m2 = mag(t2)
meas ac cm_fc1_hz when m1=1 from=100k
meas ac cm_fc2_hz when m2=1 from=100k
.endc
.end
