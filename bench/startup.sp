bias generator start-up
.option method=gear reltol=1e-4

* ota devices on the bias lines, terminals held at their operating voltages
.subckt bias_load VDD VBT VK1 VK2 VBN
etail tail_hold 0 VDD 0 {(vdd-1.1)/vdd}
vtail tail tail_hold 0
xtail tail VBT VDD VDD sg13_hv_pmos w=120u l=1u

* top gate follows the cascode current, as the common-mode loop sets it
xdiode top_gate top_gate VDD VDD sg13_hv_pmos w=160u l=2u
fdiode_sink top_gate 0 vsink 1
fdiode_tail 0 top_gate vtail 0.5

fleft 0 fold_left vtail 0.5
xsink_left fold_left VBN sink_source 0 sg13_hv_nmos w=384u l=4u
vsink sink_source 0 0
xcas_left out_left VK2 fold_left 0 sg13_hv_nmos w=160u l=1u
xpcas_left out_left VK1 top_left VDD sg13_hv_pmos w=80u l=0.5u
xtop_left top_left top_gate VDD VDD sg13_hv_pmos w=160u l=2u
eout_left out_left 0 VDD 0 {0.6/vdd}

fright 0 fold_right vtail 0.5
xsink_right fold_right VBN 0 0 sg13_hv_nmos w=384u l=4u
xcas_right out_right VK2 fold_right 0 sg13_hv_nmos w=160u l=1u
xpcas_right out_right VK1 top_right VDD sg13_hv_pmos w=80u l=0.5u
xtop_right top_right top_gate VDD VDD sg13_hv_pmos w=160u l=2u
eout_right out_right 0 VDD 0 {1.8/vdd}

xunit fold_small VBT VDD VDD sg13_hv_pmos w=10u l=1u
xsink_small fold_small VBN 0 0 sg13_hv_nmos w=64u l=4u
xcas_small out_small VK2 fold_small 0 sg13_hv_nmos w=26.7u l=1u
xpcas_small out_small VK1 top_small VDD sg13_hv_pmos w=13.3u l=0.5u
xtop_small top_small top_gate VDD VDD sg13_hv_pmos w=26.7u l=2u
eout_small out_small 0 VDD 0 {1.2/vdd}

* reference current as a tail unit copies it from VBT
xmirror mirror_drain VBT VDD VDD sg13_hv_pmos w=10u l=1u
vmirror mirror_drain 0 0
.ends

* the dc values give the live operating point, the ramps start from 0 V
vfast supply_fast 0 dc {vdd} pwl(0 0 100n {vdd})
rfast supply_fast vdd_fast 1
xbias_fast vdd_fast 0 vbt_fast vk1_fast vk2_fast vbn_fast bias
xload_fast vdd_fast vbt_fast vk1_fast vk2_fast vbn_fast bias_load

vslow supply_slow 0 dc {vdd} pwl(0 0 10u {vdd})
rslow supply_slow vdd_slow 1
xbias_slow vdd_slow 0 vbt_slow vk1_slow vk2_slow vbn_slow bias
xload_slow vdd_slow vbt_slow vk1_slow vk2_slow vbn_slow bias_load

* steer the operating point to the running state
.nodeset v(vbt_fast)={vdd-0.9} v(vbn_fast)=0.75 v(vk2_fast)=1.1 v(vk1_fast)={vdd-1.3}
.nodeset v(vbt_slow)={vdd-0.9} v(vbn_slow)=0.75 v(vk2_slow)=1.1 v(vk1_slow)={vdd-1.3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f startup_fast.dat startup_slow.dat startup_live.txt

* live reference
op
set live_plot = $curplot
let iref_live = i(v.xload_fast.vmirror)
let vdd_final = v(vdd_fast)
let iref_live_ua = 1e6 * iref_live
print iref_live_ua
* a core that did not start copies only leakage, far below the 7 uA of ss_cold
if iref_live > 2e-6
  echo "iref_live = $&iref_live" > startup_live.txt
  echo "vdd_final = $&vdd_final" >> startup_live.txt
else
  echo "error: live operating point is not running, startup_live.txt not written"
end

* both ramps from fully discharged nodes
tran 10n 20u uic
let vdd = v(vdd_fast)
let iref = i(v.xload_fast.vmirror)
wrdata startup_fast.dat vdd iref
let vdd = v(vdd_slow)
let iref = i(v.xload_slow.vmirror)
wrdata startup_slow.dat vdd iref

* bias voltages and load currents at the live operating point
setplot $live_plot
let vbt_v = v(vbt_fast)
let vk1_v = v(vk1_fast)
let vk2_v = v(vk2_fast)
let vbn_v = v(vbn_fast)
let ibias_ua = -1e6 * i(vfast) - 1e6 * i(v.xload_fast.vmirror) - 1e6 * (@n.xload_fast.xtail.nsg13_hv_pmos[ids] + @n.xload_fast.xunit.nsg13_hv_pmos[ids] + @n.xload_fast.xtop_left.nsg13_hv_pmos[ids] + @n.xload_fast.xtop_right.nsg13_hv_pmos[ids] + @n.xload_fast.xtop_small.nsg13_hv_pmos[ids] + @n.xload_fast.xdiode.nsg13_hv_pmos[ids])
let itail_ua = 1e6 * @n.xload_fast.xtail.nsg13_hv_pmos[ids]
let iunit_ua = 1e6 * @n.xload_fast.xunit.nsg13_hv_pmos[ids]
let isink_ua = 1e6 * @n.xload_fast.xsink_left.nsg13_hv_nmos[ids]
let isink_small_ua = 1e6 * @n.xload_fast.xsink_small.nsg13_hv_nmos[ids]
let icas_ua = 1e6 * @n.xload_fast.xcas_left.nsg13_hv_nmos[ids]
let icas_small_ua = 1e6 * @n.xload_fast.xcas_small.nsg13_hv_nmos[ids]
let ipcas_ua = 1e6 * @n.xload_fast.xpcas_right.nsg13_hv_pmos[ids]
let ipcas_small_ua = 1e6 * @n.xload_fast.xpcas_small.nsg13_hv_pmos[ids]
let sink_vds_v = v(xload_fast.fold_left)
let sink_margin_v = sink_vds_v - @n.xload_fast.xsink_left.nsg13_hv_nmos[vdss]
let cas_margin_v = 0.6 - sink_vds_v - @n.xload_fast.xcas_left.nsg13_hv_nmos[vdss]
let top_vsg_v = v(vdd_fast) - v(xload_fast.top_gate)
let top_vsd_v = v(vdd_fast) - v(xload_fast.top_right)
let top_margin_v = top_vsd_v - @n.xload_fast.xtop_right.nsg13_hv_pmos[vdss]
let pcas_margin_v = v(xload_fast.top_right) - 1.8 - @n.xload_fast.xpcas_right.nsg13_hv_pmos[vdss]
print vbt_v vk1_v vk2_v vbn_v ibias_ua
print itail_ua iunit_ua isink_ua isink_small_ua icas_ua icas_small_ua ipcas_ua ipcas_small_ua
print sink_vds_v sink_margin_v cas_margin_v top_vsg_v top_vsd_v top_margin_v pcas_margin_v
.endc
.end
