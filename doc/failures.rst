Design failures
===============

Each failure met while the stage was designed, with its cause and the fix. Runs are schematic
simulations at the corner named.

Output polarity of the first stage run
   The first whole-stage transient at tt gave VOUTP - VOUTN = -2 VID. Switching the bottom
   plate from the input to VCMO makes the stage non-inverting from the input to the output on
   the same side as the sampling capacitor, so each feedback capacitor must close around the
   output of its own side. XP now folds into OUTP in the OTA and its Cf returns from OUTP.

Open-loop gain of 66 dB at the centre of the swing
   ota_ac at tt gave 66.0 dB with 0.5 um NMOS cascodes. The sinks, with about 0.25 V across
   them, have an output resistance of only about 50 kohm, and a 0.5 um cascode multiplies it
   by about 50. The NMOS cascodes are now 96/1 um (gm*ro near 150), which gives 71 dB at the
   centre and 66 to 69 dB at the swing ends over the corners.

Operating point of the AC benches at 125 C
   With VCMFB held at DC through 1 Tohm, the leakage of the switch junctions at 125 C moved
   VCMFB by volts and the OTA sat at a rail. The DC paths of the AC benches are now 100 Mohm
   behind a 1 F filter.

Settling time read as the whole held window
   The settling script searched up to the clock edge that ends the held window, where the
   output already leaves with a fast control block. The search now stops where the final
   average begins, and the drift check covers the last 100 ns.

Start-up branch that never turned off
   The first start-up pull-up, 0.5/20 um, injected about 3 uA into VBT in normal operation,
   because the 1/1 um sense stack could not hold the kick node low against it. The pull-up is
   now 0.5/80 um (0.6 uA) and the sense devices 4 um wide.

Sink current 8% below the width ratio
   The 19 um sink replica in the bias has a threshold about 5 mV below that of the 280 um sink,
   so the sinks ran 8% low. The replica is now 18.75 um.

PMOS top source at the edge of saturation
   The triode device that sets VK1 was too wide, leaving the top source with no margin at tt
   and negative margin at ff_hot. It is now 1.8/1 um.

NMOS cascode out of saturation at ff_hot
   With 0.13 V of sink margin at tt the sink's VDS grows about 1.42 times at ff_hot while its
   Vdsat grows 1.33 times, and the cascode lost saturation with the output at 0.6 V. The VK2
   triode device is now 3.2/3 um, which balances the margins at ss_cold and ff_hot.

Operating point of the whole stage
   With the transistor control and level shifters in place, the operating point failed at tt:
   plain Newton from zero does not converge even on a chain of inverters with these models.
   The rig now goes straight to gmin stepping. In the mismatch runs about one sample in five
   still failed, with every node at NaN, and the result moved with the gain of the start
   servo. A shunt of 1 Tohm on every node and the KLU solver made every failing sample and
   corner converge, with offsets that agree within a few microvolts, and the runs are faster.
   The next full run still lost mismatch sample 8 of stage_cm, where gmin and source stepping
   both failed in the delay resistors of control. A shunt of 10 Gohm brought that sample in,
   and all 104 operating points of the rig benches (every corner, both sets of 40 mismatch
   samples) then converged. The shunt adds about 0.1 nA at 1.2 V on each node, which moves a
   held sampling node by under 40 uV/us. It also moved the nominal output common mode by about
   1 mV: -1.59 to 0.38 mV over the corners before and -0.35 to 1.06 mV after, from full signoff
   runs of the schematic.

Level-shifter and control cells
   A cell parameter named ln clashed with the ngspice function ln() and was renamed. Kit
   capacitors are subcircuits, so instances named c... were refused and are now x....
   The weak long-PMOS delays of the first control spread from 2.4 to 5.9 ns because the
   PMOS is slow when hot; rppd and MIM RC delays now give 1.9 to 2.9 ns.

Runt on a selection switch at ss_hot
   A HOLD rise about 1 ns after PHI1 left a 0.73 V runt on a selection output during phase 2.
   The busy detectors of the non-overlap switched at VDD/2 and did not watch the delayed
   phase 1. They now include it and switch near the NMOS threshold, and the largest level
   that any phase-1 signal and P2 reach together is 1.8 mV over a sweep of HOLD edges.

Open-loop gain at the swing ends, fast and hot at low supply
   ota_ac on the schematic of the first cut gave 65.6 dB at ss_hot and 63.8 dB at ff, 2.7 V,
   125 C with one output at 1.8 V and the other at 0.6 V. At that crossing the operating point
   of the same netlist showed a gm/gds of 38 in the PMOS cascode and of 17 in the NMOS
   cascode, because the 70/1 um top sources and 56/0.5 um cascodes needed 0.45 V of
   overdrive at tt and the 96/1 um NMOS cascodes 0.13 V. The top sources are now four units a
   side of 40/2 um, the PMOS cascodes 80/0.5 um and the NMOS cascodes 160/1 um, with the
   cascode replicas of the bias and the VB branch scaled to match. On the schematic the PMOS
   stack needs 0.39 V of overdrive at tt, and ota_ac (signoff sim at ff_hot with vdd at 2.7 V)
   gave 69.6 dB at the swing ends at that crossing; make crossings on commit 42a2f2b, with the
   extracted core, gave 69.5 dB there.

Offset above its budget
   offset_mismatch read 7.21 mV from 40 seeds, against an OTA sigma of 0.95 mV in the budget.
   With mismatch on one group of OTA devices at a time (40 seeds at tt of a DC-feedback bench
   of the schematic OTA, which is not kept in the project), the input pair gave 1.06 mV, the top sources 0.64 mV and the sinks 0.37 mV. The pair's
   share was nearly twice its threshold area term, because the kit draws a 3 nm length error
   for each instance, which is 0.6% of a 0.5 um gate and is averaged over only four units a
   side. The top sources had the same problem at 1 um. The pair is now eight units a side of
   the same total size (0.79 mV), and the top sources four units a side at 2 um (0.26 mV).
   The sinks were then the largest term that area could still reduce, so they are four units
   a side of 96/4 um (0.40 mV). The OTA sigma is 0.95 mV from the same 40 seeds.

Converged start without an element inside the stage
   A simulator initial condition on VCMFB alone left both outputs at 3.27 V in the operating
   point, so the first stage_cm sample read 0.6 V. VCMFB floats at DC, and the common-mode
   gain of the OTA at DC is so high that a VB replica error of a millivolt rails the outputs.
   Initial conditions on VCMFB and OUTP together gave the right start, but lost the operating
   point of 2 of the 88 mismatch runs of the first full sign-off run on the extracted cells
   (stage_cm samples 25 and 35, with the 300 Gohm shunt below). A condition on OUTN as well
   had lost 1 of 300 runs of make mismatch on the schematic. Other solvers, node
   shunts and transient operating-point settings each mended some of these runs and lost
   others. The rig now keeps the initial condition on VCMFB, set to the VB of an operating
   point solved just before, and holds the output common mode at VCMO with a servo on the
   output ports that is released at the first time step. The 24 decks that had failed, run
   again with it, all converged, and so did every run of the sign-off run of commit 42a2f2b,
   of two clean-clone CI runs and of the 600 runs of make mismatch on the schematic.

Output common mode moved by the node shunt
   With the extracted OTA, stage_cm at tt (signoff sim, nominal devices) read 8.35 mV where
   the schematic read 1.87 mV.
   Neither the extracted capacitances nor the junction areas moved it. Splitting the schematic
   top sources into one instance a finger did (1.87, 4.08 and 8.52 mV for one, two and four
   instances a unit), and doubling C and C' halved it, so a fixed charge was lost from the
   floating VCMFB node by every instance. The 10 Gohm shunt that the rig puts on every node
   also sits on the inner gate node of each device and leaked 0.24 nA there. With 1 Tohm the
   extracted stage read -0.76 mV, but 20 of 328 runs (stage_cm and offset, four corners and
   40 seeds each) then lost their operating point. With 300 Gohm all 20 converged. The shunt
   then leaks a thirtieth of the 10 Gohm current, so it should move the common mode by about
   0.3 mV; this is an estimate, not a separate run.

Sequencer lost in the testmode bench
   The first testmode run with the sequencer in Icarus (d_cosim) printed "This VVP simulation
   has already run and can not be reused" and warned that the co-simulator had no inputs
   and no outputs, but went on. The rig solves an operating point to find VB, changes
   the start parameter and resets the circuit, and Icarus can start only once in an ngspice
   process. The deck now ties the logic inputs low in that first operating point and brings
   in the sequencer only through the reset, by a parameter read in a .if block.

Output common mode after each input sign
   The two-cycle stage_cm figure added half of the last change to the last sample, which holds
   only when every cycle approaches the same level. The common mode at the SAR instant settles
   to a different level after each input sign, 1.87 mV after +0.6 V and 0.25 mV after -0.6 V at
   tt with the extracted core, so the figure mixed the two and read -0.55 mV at tt, 2.4 mV below
   the worse sign. The bench now runs four cycles of alternating full-scale input. The CMFB
   removes the same fraction of the error every cycle whatever the sign (0.335 remains at tt and
   0.341 at ss_hot, near C'/(C + C') = 1/3). scripts/post.py takes this decay from the four
   samples, extrapolates each sign to its own level and reports the level of larger magnitude.
   Against the last samples of 14-cycle runs (signoff sim, extracted core) at tt, ff_hot and
   mismatch samples 1, 2 and 33 (the smallest first step of the 40 samples, 0.11 mV), the
   four-cycle figures agreed within 4 uV, where six cycles read without extrapolation were up
   to 0.14 mV off. A sample whose first step is under 30 uV is taken as settled, which is wrong
   by under 4 uV. The 300-seed figures of make mismatch were made with the two-cycle figure and
   have not been run again.

Sequencer bench that let slips through
   The first sequencer bench checked the six test-pin readings at the ends of their windows,
   DONE, and the clearing of the outputs. Of 27 slips tried on copies of the RTL with a stub
   model that ignored HOLD, 9 passed it: HOLD or TSEL one cycle late, OUTP left on the pin
   for the first OUTN cycle, TSEL at 11 for a cycle, the next configuration a cycle late, CFG
   dropped during the OUTN window, DONE raised early, and a synchroniser cleared by RST_N
   alone. Readings look only at the last instant of each window, and the inputs-shorted
   configuration reads 1.2 V on both outputs. The bench now also compares every output with
   the schedule after each PHI2 edge, and all 27 slips fail it. Its reset also started with
   RST_N already low at time zero, an edge that Icarus never sees, so the outputs stayed
   unknown until the first clock edge. RST_N and TEST now start unknown and are driven low
   1 ns later, as the reset test does.

Model gain 0.2 mV above the transistors
   The first model took the feedback capacitance from the sampler alone and read 1.19936 V
   200 ns into the +FS phase 2 at tt, 0.21 mV above the transistor stage (1.19915 V). XP and
   XN of the step run held the input that the open-loop run predicts, but the differential
   charge on them had moved by 0.15 fC between the end of phase 1 and the sampling instant.
   The output moves the OTA's folding nodes, and with them the charge on the input gates, by
   about 0.12 fF a side, which acts as feedback capacitance beside Cf. The model bench now
   reads the feedback capacitance as charge on XP per output volt from the sampler and the
   OTA gates together, at the centre and at both swing ends.

Gain against output level in the model
   A gain curve quadratic in 1/A through the open-loop gains at the centre and the swing ends
   put the input that holds the full-scale output 9% too high at ss_hot (229.5 against
   210.1 uV), and the model read 0.11 mV below the transistors there. The OTA keeps its gain
   over most of the swing and loses it near the ends. The curve is now quartic in 1/A and also
   meets the static input that holds each swing end, from the operating point of the same
   open-loop copies. A residual of 0.094 mV at ss_hot is not explained: the measured
   output-to-gate capacitance predicts twice the charge change on XP and XN that the
   transistor step shows.

Operating point of the model's block runs at ss_cold
   With the KLU solver the operating point of the open-loop copies failed at ss_cold in gmin
   and source stepping, and ngspice fell back to a transient operating point that left the
   outputs near 0.3 V and the gain at 47 dB. Only a common-mode crossover that could not be
   found showed it. The block decks now use the default solver, and the model bench fails on
   a transient operating point and on any open-loop copy whose output misses its target by
   more than 10 mV.

Sequencer flow
   The platform's own track file for this PDK gives Metal1 a vertical pitch of 0.48 um and a
   horizontal one of 0.42 um, the wrong way round for the standard cells, so flow/tracks.tcl
   replaces it with 0.48 um across and 0.42 um up on Metal1 to Metal5. With a hold margin of
   0.2 ns the flow added 23 hold buffers. The margin is now 0.05 ns, above the 25 ps by which
   the flow's last slack and sign-off's have been seen to differ, and the routed block has 91
   cells, one of them a hold buffer.

Settling with a SAR client at a gain of four
   With the SAR client of bench/settle_sar.sp, whose DAC comes back at the start of each
   phase 2 still holding the previous sample, the first cut of the modes settled in 201.8 ns
   at ss_cold at a gain of four and 181.4 ns at a gain of two (schematic sampler and control,
   extracted core, signoff sim of settle_sar at the four corners). The outputs start phase 2
   near the previous full-scale level, so the OTA slews the whole 2.4 V back. The rppd of the
   bias core is now 33.7 um long in place of 39.5 um, which raises every OTA current by about
   30% (tail 108 uA in place of 83 uA at ss_cold). The triode devices of the cascode bias were
   widened so that the sinks and top sources keep their margin above saturation. Settling with
   the client then took 165.8 and 147.9 ns at ss_cold, the gain at the swing ends fell from
   69.4 to 68.3 dB at ff_hot (read with the common-mode loop open, see below), and the supply
   current at tt rose from 0.36 to 0.46 mA.

Track clock of the SAR client
   With the client's track switch driven exactly on PHI2, the switch opened before the stage's
   own phase 2 ended, about 2 to 5 ns after the pin, and its charge kick landed in the window
   that scripts/post.py averages for the final value. The script refused the run at ss_cold
   because the output still moved there. The track clock now follows PHI2 3 ns late, about the
   stage's phase-2 delay, as a SAR clocked from the same phase would.

CFG0 driven twice in control
   The buffer of the CFG decode drove a net named cfg0, which ngspice takes for the port CFG0
   because it ignores case. The buffer and the input inverter of the decode then formed a
   latch on CFG0 that the level shifter had to overpower at every change. Every decode check
   passed, so only a review of the netlist found it, while the mode decode was added. The
   buffer now drives its own net, cfg0d.

Simulation time of the modes
   The mode register, the switch drivers of groups A, B and C and their busy detectors take
   control from 214 to 510 transistors, and the whole stage from 590 to 956 with the
   extracted OTA (each instance counted once). One whole-stage clock cycle of the offset bench at tt took 42 s in place of
   20 s (signoff sim with ngspice's rusage, extracted core). The bench lengths and sample
   counts of the specification's rows were kept, and the costly mode rows run at their worst
   corners where a reason allows it. .ci/run then took 67 min 44 s on 8 cores against the 30
   minutes aimed at.

   ngspice's rusage of one offset run at tt showed where the time went: 85% of it in loading
   the device equations, so the cost of an iteration follows the number of transistors, and
   the time steps sat at the deck's step of 1 ns between the clock edges, while each edge of
   the logic took about 300 steps. Four changes followed, none of them to a bench's length or a
   row's sample count. Every deck that reads its outputs at fixed instants (stage, stage_cm,
   offset, inl, testmode, mode_change) now lets the steps between edges grow to 10 ns, and
   the settle decks to 1 ns in place of 0.5 ns. Run beside the old decks at tt, the output
   common mode moved by 1.3 uV, the function error at a gain of four by 10 uV of output, the
   INL not in its printed digits, and settle_sar at ss_cold by 0.43 ns with 2 ns steps, which
   is why the settle decks keep 1 ns.
   The selection switches of the three groups open after the top plates, so their gate pairs
   need not cross together: each selection nand now drives its switch's pmos gate itself and
   one inverter the nmos gate, which takes control from 510 to 438 transistors (each instance
   counted once). The offset
   bench turns CDS on in its first phase 2, so one run of two cycles gives the offset without
   and with CDS, and the 40 mismatch samples of each share their runs. .ci/run of commit
   04a3b1d took 33 min 24 s and 14,190 CPU seconds, still 3 min 24 s over the aim. That run
   also replaced the first of each run's two operating points, which only finds VB for the
   initial condition on VCMFB, by a servo on VCMFB in the one operating point. A servo is a
   bench element on a node inside the IP, which the start of the rig must not have, so the
   change was undone; it had saved about 5 s a run.

Operating point of the mismatch runs
   With the group drivers of control rebuilt, the clean-clone run of commit 9c3dde6 lost one
   stage_cm sample and one offset sample of 40: the second operating point of the run, which
   holds VCMFB at the VB that the first one solved, failed in dynamic gmin stepping, true gmin
   stepping and source stepping (singular matrix at an inner node of a sampler switch), though
   the first had converged. An interrupted 300-seed run of stage_cm on the same circuits lost
   5 of 225 samples at an operating point, and one of those failed in the first operating point
   when it was run again. Dynamic gmin stepping now lowers gmin threefold at a time in
   place of tenfold (gminfactor=3 in the rig), and all seven failed runs converged with it.
   Moving the held VCMFB by 1 mV or leaving out KLU also converged in the first of them.

   The planted fault that kept group B on the output at a gain of four by driving its output
   switches from P2 then lost its first operating point at ff_hot, so the row gave no value
   there, and a run that gives no value is no catch. The same slip is now planted in control,
   where the nand of B's output switches takes VDD in place of the gain gate; its runs converge
   at every corner and read 29.4 to 40.8 % FS (signoff sim of the stage at a gain of four on a
   patched copy of commit 8d77ae8).

Gain at the swing ends at a crossing
   The crossing run on the circuits of commit cfcff59 read 65.7 dB of open-loop gain at the
   swing ends at ss_passive_fast (ss transistors, bcs resistor, 2.7 V, 125 C), below the 66 dB
   of the gain_swing rows, where release two read 68.4 dB. The bias reference raised by 30% for
   the SAR client sets every current by the rppd, so the fast resistor raises them further at
   the lowest supply and the cascodes lose their margin. These figures were read with the
   common-mode loop open (Phase margins and the swing-end gain overstated by their benches);
   with it closed the same point reads 57.7 dB and the locked corner ff_hot 60.8 dB. It is not
   mended and is listed in signoff/pending.

Offset flattered by the extraction finger by finger
   The drawn OTA and CMFB were simulated from signoff's own extraction, which gives one device
   instance for each finger (224 in the OTA against 37 in its schematic). The kit draws its
   length and width error once for each instance, so the 40 seeds read an offset sigma of
   1.195 mV, where the same cells regrouped into their schematic devices read 1.805 mV (mean
   minus and plus 3 sigma -3.38 and 3.79 mV against -5.44 and 5.39 mV, runs on the circuits
   of commit b6c3bd3, Extraction of the drawn cells). The figure signed off before was too
   good by about a third. scripts/regroup.py now regroups the fingers into exactly the
   schematic's devices, and the benches simulate that netlist through the extracted key.

Lean control and the operating point
   A control of 282 transistors (one cross-coupled pair after the HOLD gating, one delay for the
   late phase 1, one busy detector for each phase that watches the delayed phase after its
   last driver, the edge-triggered mode register kept) met both control rows at the four
   corners and read 28.8 CPU s for one offset run at tt against 38.7 s (ngspice alone on the
   deck of ``signoff sim``, the circuits of commit 3dc417a with either control, schematic cells
   but for the regrouped ota and cmfb). Its first cut, with
   holding devices of 0.3 um up to 2 um long in the delays and detectors, lost the second
   operating point of the whole stage at several corners (dynamic gmin, true gmin and source
   stepping failed, singular matrix at inner nodes of PSP devices in the OTA, the sampler and
   control). Every holding device was then made at least 0.5 um wide and at most 0.9 um long,
   with the delays on MIM capacitors, and the nominal operating points converged at the four
   corners and the four crossings at every gain. The mismatch runs still did not (``signoff sim
   offset --corner tt --samples 8`` with the same circuits): one of eight
   offset samples at tt (sample 6) lost its first operating point with a singular matrix at an
   inner node of a group-A selection switch of the sampler, where the present control converges
   in all eight. The lean control is therefore not in this release, and the CPU time stays over
   its budget (signoff/pending).

   A 1 ns PHI1 glitch 1 ns after PHI2 at ff_hot, with the busy release delay on nodes that the
   detector's pmos charges, arrived while busy1 was still releasing and let a phase-1 gate and
   P2 reach 1.60 V together. The release delay now sits on the detector output, which its wide
   nmos discharges at once, and the same case reads 7 uV.

Mode register against the static level shifter
   A master latch with a weak keeper (0.3/2 um) held the output of lshift_static, which pulls up
   through a 0.3/2 um pmos, at 0.43 V, so the register never took a mode (88 decode errors at tt).
   The master of the lean control holds on its gate alone, because its window lasts a few
   nanoseconds, and the slave has clocked feedback. The master of the present control has clocked
   feedback as well, off while it follows its pin, and its decode checks pass with lshift_static.

Phase margins and the swing-end gain overstated by their benches
   The loop benches formed Tv = -vy/vx and Ti = iy/ix correctly but combined them as
   T = (Tv Ti + 1)/(Tv + Ti), where Middlebrook's result for these ratios is
   T = (Tv Ti - 1)/(Tv + Ti + 2). On a loop of known gain (1000 with a pole at 100 kHz,
   returned through 1 kohm into 1 pF, exact margin 61.2 deg) the old combination read 70.8 deg.
   Every published margin was 5 to 27 deg high (the new figures from ``signoff sim`` of
   commit 2f92181 on the extracted core at the four corners): dm_phase_margin read 98.2 to 99.7 deg
   and now reads 87.4 to 88.8 deg, cm_phase_margin 98.4 to 100.5 and now 75.2 to 82.4 deg,
   dm_phase_margin_gain1 92.1 and now 65.1 deg at ff_hot, and the CDS phase 1 with the SAR
   load 66.4 and now 61.4 deg at ss_hot, which fails its 60 deg
   at the ss_passive_fast crossing (57.4 deg). Nothing had checked the combination against a
   known answer. It is now one function in bench/loop_gain.inc, which every loop bench uses,
   and tests/test_loop_gain.py runs it on two loops of known gain and loading.

   The open-loop benches held the VCMFB servo at AC with 1 F behind 100 Mohm, so at the 1 Hz of
   the gain readings VCMFB was an AC ground and the common-mode loop was open, where the CMFB
   capacitors keep it closed in the amplification phase. With the outputs at VCMO this changes
   nothing. With one output at 0.6 V the NMOS cascode of that side leaves saturation when fast
   and hot (0.18 V across it against 0.20 V at ff_hot, and 167 uS of output conductance
   against 14 uS for the other side's cascode, from the operating point of ota_ac's high copy
   run by hand outside CI on the extracted core of commit 2f92181), and the open loop averaged the two halves'
   gains where the closed one lets the weaker half set it. gain_swing_high and gain_swing_low read 68.3 dB at ff_hot
   and now 60.8 dB, a miss of the plan's 66 dB (57.7 dB at ss_passive_fast); a DC reading of
   the same copies (gates fixed at their operating point, 10 uV either way, run by hand outside
   CI) agrees with the closed-loop figures to 0.02 dB. The servo now acts at AC
   in ota_ac, gain_sweep and the model's open-loop copy. The model's GAIN_HIGH_DB follows, and
   with it its THD at ff_hot, -83.3 then -77.5 dBc. No circuit change was tried, because no
   row of the specification binds the gain at the swing ends: dc_gain holds at 75.0 dB and
   inl at 0.011 % FS at ff_hot.
