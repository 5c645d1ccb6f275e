Design review
=============

The architecture was reviewed before any circuit was drawn, by working concrete failing cases
through it at the worst corner. Each fault below was fixed in the architecture, and each names
the bench or run in this repository that covers it. Cases D1 to D5 came from a second reading
of the plan and its verification; they are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 25 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm bias raises every overdrive by 1.5 at ss_hot and 1.7 at ff_hot, so a
       first sink overdrive of 0.25 V leaves the NMOS cascode in triode at 0.6 V output and
       the gain at the swing ends drops by about 20 dB.
     - high
     - Overdrive budget at tt of 0.30 V for sink plus cascode and 0.50 V for top source plus
       cascode; wide-swing cascode bias.
     - inl at every corner; ota_ac prints gain_high_db and gain_low_db with one output at
       1.8 V and 0.6 V
   * - R2
     - VB errors reach the output common mode one for one. An uncascoded VB branch at the
       wrong drain voltages and of small area gives about 4.7 mV of VB sigma.
     - high
     - VB from a replica of one OTA half at one sixth of its current, with the cascodes and
       the input device at VCMO; minimum-size phase-2 switch on VCMFB.
     - stage_cm, 40 mismatch samples (output_cm_mismatch) and every corner (output_cm)
   * - R3
     - The offset budget left out the length draw, and with 40 samples mean plus 3 sigma had
       a 21 to 37% chance of passing 8 mV.
     - medium
     - OTA offset sigma of at most 0.95 mV: input pair 120 um2 in four units a side, sinks
       840 um2, top sources 70 um2.
     - offset, 40 mismatch samples (offset_mismatch) and every corner (offset)
   * - R4
     - Settling arithmetic: 7.6 time constants of 15 ns is 114 ns, cap_wcs raises the load
       to 3.7 pF, and slewing at ss_cold takes about 50 ns.
     - medium
     - Budget per corner with cap_wcs, input-pair gm of 0.93 mS at tt, slewing at the ss_cold
       current.
     - settle at every corner
   * - R5
     - CI time: more than 100 whole-stage transients, a CMFB that starts from an unknown
       charge and a test-mode run with production read counts.
     - medium
     - Transients start from the converged operating point; the test-mode bench runs 8 and 4
       cycles; faults aim at short benches.
     - CI time and the heaviest benches in the README
   * - R6
     - In HOLD the tester's 1 Mohm and the multiplexer gate lower each reading by about 0.5%,
       and a TSEL change dumps 20 pF on the other output.
     - medium
     - Multiplexer gates of at most 1 kohm at ss_hot, readings at the end of each window,
       at least four read cycles.
     - testmode: cm_error_mv (test_pin_cm) and reading_error_mv (testmode_readings)
   * - R7
     - The only clear was TEST low through the two synchroniser flip-flops, so a tester that
       stops the clock leaves HOLD and TSEL set, and a clear that drops HOLD while PHI1 is high
       could turn both phases on together.
     - low
     - RST_N and TEST low clear the sequencer at once and release it on a PHI2 edge, and the
       control block makes the non-overlap again after the HOLD gating.
     - control: nonoverlap_ns with HOLD changed inside PHI1 and inside PHI2
       (control_nonoverlap); sequencer: failures and checks with TEST falling mid-run,
       RST_N low mid-run and the clock stopped before TEST falls (sequencer_bench), and
       unknown_outputs after reset (sequencer_reset)
   * - R8
     - With sinks equal to the tail, a full slew cuts off one NMOS cascode and its folding
       node floats up.
     - low
     - Sinks at 1.2 times the tail, so the cascode keeps 24 uA during a full slew.
     - settle at ff_hot, both step polarities
   * - R9
     - The sampled kT/C term left out the input-node parasitic.
     - low
     - Noise budget of 250 uV in all.
     - noise at 125 C
   * - D1
     - A start-up branch too weak to leave the zero-current state passes a start-up figure
       that takes the final current from the ramp itself, because the dead core sits at its
       leakage current.
     - high
     - The final current comes from a live operating point solved apart, and the figure fails
       unless both ramps end within 2% of it.
     - startup, and the planted fault with the start-up pull-down on VBN
   * - D2
     - Starting from a charge-free operating point, four cycles show only part of the
       common-mode error that switch charge builds up in the dynamic CMFB.
     - medium
     - Four cycles of alternating full-scale input. The figure extrapolates the level after
       each input sign with the decay measured from the four samples and reports the larger.
     - stage_cm (vocm_mv, with vocm_pos_mv, vocm_neg_mv and vocm_last_mv)
   * - D3
     - No bench runs the whole stage with the extracted core, so wiring on the input and
       folding nodes could slow settling unseen.
     - medium
     - ota and cmfb carry their layouts in signoff/anafold.toml, so every whole-stage row runs
       with the extracted core, and signoff/core.toml, of kind analog, holds the drawn cells'
       DRC, LVS and open-loop gain.
     - every whole-stage row of signoff/anafold.toml; signoff/core.toml
   * - D4
     - The test-mode figure can pass with swapped CFG or TSEL decoding, because DONE comes
       from a counter.
     - medium
     - done is 1 only if DONE rises and all six test-pin readings match their expected
       output levels.
     - testmode: reading_error_mv (testmode_readings) and level_error_mv (testmode_levels)
       would show a swapped decode or an open multiplexer gate as an error of hundreds of
       millivolts (not simulated); done waits for the sequencer (pending)
   * - D5
     - Settling judged against the value at the end of a normal phase 2 misses a slow tail.
     - medium
     - The settle bench holds each measured phase 2 for 1.245 us and takes the final value
       there, after checking that it has stopped moving.
     - settle

The landed first cut was read and run again, with further cases at crossings of the ranges,
and the remaining plan was reviewed once more. Cases R10 to R15 came from that review.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 25 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - With one output at 1.8 V and the other at 0.6 V the open-loop gain was 65.6 dB at ss_hot
       and 63.8 dB at ff, 2.7 V, 125 C, where the PMOS top source and cascode run out of
       headroom.
     - high
     - PMOS top source plus cascode overdrive of at most 0.44 V at tt (0.39 V on the schematic now), wider NMOS
       cascodes, and at least 66 dB over the whole swing at every corner. Not met: read with
       the common-mode loop closed, as in the amplification phase, the swing ends give 60.8 dB
       at ff_hot (pending).
     - own rows gain_swing_high and gain_swing_low on ota_ac at every corner; ota_ac and inl
       at ff_hot_low in make crossings
   * - R11
     - offset_mismatch read 7.21 mV of 8 from 40 seeds, about 1.7 mV rms more than the budget
       explains, and the extracted netlist deals new draws to the same seeds.
     - high
     - Contributors found with mismatch on one block or device group at a time: the length
       draw of each pair and top-source instance. Eight pair units a side, top sources at
       2 um and sinks at 4 um in four units a side; a 300-seed mean plus 3 sigma of at most
       6 mV.
     - make mismatch and make mismatch-block (300 seeds, recorded in the README);
       offset_mismatch on the extracted cells
   * - R12
     - A behavioural current source on VCMFB made the converged start, and benches probed the
       inner net VB of cmfb, so a bench under a layout fault would crash rather than fail.
     - medium
     - The rig starts from a simulator initial condition on VCMFB and holds the output common
       mode with a servo on the output ports during the operating point only. VB is a port of
       cmfb, the sampler's plates are ports of the sampler, and every bench probes ports only.
     - the layout fault, run with signoff run signoff/core.toml --only faults; every bench on
       the extracted cells
   * - R13
     - CI took 18.5 minutes and about 7,200 CPU seconds here before extraction, the model and
       the flow, with a test-mode run of 480 s a corner.
     - medium
     - The test mode runs two settling cycles, the configurations run side by side, and no
       single run takes more than about 8 minutes.
     - CI time in the README
   * - R14
     - The planned model had no CFG selection, HOLD, multiplexer or test pin, so the
       sequencer's bench could check only the sequencer's own states.
     - medium
     - The model holds the test path, and the sequencer's bench compares every test-pin
       reading at the end of its production window.
     - sequencer: the six readings of the model's test pin at the end of their production
       windows, SETTLE_CYCLES = 4 and READ_CYCLES = 8 (sequencer_bench, sequencer_checks)
   * - R15
     - The noise was 284.8 of 300 uV at ff_hot, and wiring on XP and XN eats the margin first.
     - low
     - The input-node parasitic stays within its 0.35 pF budget in the drawn cells, and the
       phase-1 and phase-2 parts are printed.
     - noise on the extracted cells, with vn_phase1_uv and vn_phase2_uv in the README

The modes (gains of one and four, and CDS) were reviewed in the same way before they were
built, together with a SAR client whose DAC keeps its charge between samples, which a run of
the extracted core had shown. The specification sets no limit for the modes, so the rows that
cover them are rows of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 25 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With CDS the OTA noise of the unity-gain phase 1 is frozen on XP with the switches'
       kT/C and reaches the output multiplied by (Cs + Cf + Cp) / Cf, as the offset would:
       about 160 to 190 uV at the input at a gain of two and 125 C, against a planned
       150 uV.
     - high
     - Input-referred noise of at most 150 uV without CDS and 200 uV with CDS in every gain.
       The phase-1 loop is taken with the SAR's DAC off the outputs, as a SAR that converts in
       phase 1 has it.
     - noise_modes and noise_cds at the 125 C corners, with the phase-1 and phase-2 parts
       printed
   * - R17
     - GAIN changed from 00 to 01 100 ns into a phase 2 moves group B from the feedback path
       to VCMO, so that sample reads a gain of 2.67, and a CDS edge late in phase 1 stores
       only part of the offset.
     - low
     - Control registers GAIN and CDS once a cycle, at the end of phase 2, so a change takes
       effect from the next whole cycle.
     - mode_change (the sample of that phase at the old gain, the next at the new one);
       the control bench's mode-change checks
   * - R18
     - At a gain of four an input at 3.6 V steps the whole 3 pF by -2.4 V at the phase-2
       edge while only 0.75 pF couples XP to the output, so XP falls to about -0.94 V and
       the junctions on XP inject charge beside the input pair.
     - low
     - The input range is VCMO plus and minus 0.6 V / G on each input. Substrate ties ring
       the junctions on XP and XN once the sampler is drawn, and an over-range sample must
       leave the next one unharmed.
     - the overrange bench of the crossing runs (doc/crossings.rst), run at ss_cold_high and
       ff_passive_slow on the schematic sampler; the substrate ties come with the drawn sampler
   * - R19
     - With VREF fixed at 1.8 V a test-mode run at a gain of four asks for a 2.4 V
       differential step, the held readings clip, and the gain from their difference reads
       about 3.
     - low
     - The benches take VREF = VCMO + 1.2 V / G (2.4, 1.8 and 1.5 V), as the tester sets it.
     - every whole-stage bench (the rig sets VREF from the gain); test_mode_gain4_cds and
       test_mode_gain4_cds_gain, the test mode at a gain of four with CDS, whose two reference
       readings give the gain
   * - R20
     - A SAR DAC that is not reset hands its 2 pF back at the start of each phase 2 still
       holding the previous sample, so the outputs start near 0.6 and 1.8 V and settling at
       ss_cold grew from 138 to 171 ns at a gain of two on the extracted core, and about
       200 ns at a gain of four.
     - medium
     - A SAR client bench, and the bias reference raised so that the slew current grows
       about 30% at every corner with the gain at the swing ends kept at 66 dB (not met at
       ff_hot, R10).
     - settling_sar at gains two and four, settling_sar_cds, gain_swing_high and
       gain_swing_low

The landed modes were run again on a clean clone, which took 41 min 56 s and 17,297 CPU
seconds on 8 cores, more than a machine of two cores can finish within the 120 minutes of CI.
The plan then gained a budget on the cost of simulation, and the revised plan and the landed
netlists were reviewed once more. Cases R21 to R24 came from that review (R23 concerns the
cells drawn in later releases and is covered there).

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 25 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The kit draws its 3 nm length and width error once for each device instance. The
       extraction simulated so far had one instance for each finger, which averages that error
       over too many instances and flatters the offset (mean and 3 sigma about 4 mV), while
       merging each parallel set into one instance reads about 9 to 11 mV. The match with the
       schematic accepts either grouping.
     - high
     - The fingers of ota and cmfb are regrouped into exactly the devices of their schematics
       (count, width, fingers, order), without m and with the shorted dummies dropped and every
       extracted capacitance kept, and ota and cmfb come first in the top subcircuit.
     - tests/test_regroup.py on the built netlists; offset_mismatch on the regrouped core
       (sigma 1.805 mV and mean minus and plus 3 sigma -5.44 and 5.39 mV over 40 seeds at tt,
       against 1.195 mV and -3.38 and 3.79 mV with one instance a finger, Extraction of the
       drawn cells)
   * - R22
     - The cost of a whole-stage run follows its device instances (864: control 418, the ten
       level shifters 100, the OTA extracted finger by finger 224), and scaling the landed run
       to the planned circuits gives 10,000 to 11,600 CPU seconds, of which about 1,800 do not
       scale with the stage. One level shifter for all ten pins would undo the smaller static
       shifters.
     - medium
     - Control at about 280 transistors, a level shifter cell of its own for the eight static
       pins, the regrouped extraction, and the first whole-stage cycle of the lean netlists
       timed before the rest. The static level shifter (four devices) and the regrouped
       extraction are built; the lean control is not, and stays in signoff/pending with the CPU
       time.
     - CI wall and CPU time and the CPU seconds of each bench in the README
   * - R24
     - A lean control whose cross-coupled pair watches only its own gates can start phase 2
       while the delayed phase 1 still drives the selection switches. A HOLD rise about 1 ns
       after PHI1 once left a 0.73 V runt on a selection output in phase 2 at ss_hot, and every
       HOLD edge of the control bench is 50 to 100 ns from a phase edge.
     - low
     - The pair's phase-1 busy input comes from the delayed phase 1 after its last driver,
       through one gate that switches near the nmos threshold, and a bench adds HOLD edges and
       a 1 ns PHI1 glitch 0.5, 1 and 2 ns after each phase edge at ss_hot and ff_hot.
     - not yet: the glitch bench comes with the lean control, which is not in this release
       (signoff/pending). Run outside CI on the circuits of commit 3dc417a (schematic control), its cases read 1.16 and 1.76 mV on the nmos gates
       (0.04 and 0.03 mV on the pmos gates) with the present control, and 2.3 and 7.0 uV with
       the lean one, at ss_hot and ff_hot
