# anafold-driver

anafold-driver is a fully differential switched-capacitor amplifier with a gain of two on IHP
SG13G2 (sg13_hv devices, cap_cmim and rppd), with further modes at gains of one and four and
with correlated double sampling (CDS) of the OTA offset. It drives the 10-bit, 2 MS/s SAR converter of a
microcontroller and settles a full-scale step to 0.05% within 200 ns from 2.7 to 3.6 V and
from -40 to 125 C. A folded-cascode OTA with a PMOS input pair closes the loop around 2 pF
sampling and 1 pF feedback capacitors per side, and a dynamic switched-capacitor CMFB holds the
output common mode at VCMO. A test mode lets a wafer-sort tester read each output on one pin.

This release is the whole stage in transistors with its core, the OTA and the CMFB, drawn in
Magic, checked by DRC and LVS and simulated as extracted in every whole-stage run, with the
extracted fingers regrouped into exactly the devices of their schematics
(doc/extraction.rst). The other analog blocks are simulated from their schematic netlists. It also holds the test sequencer in
SystemVerilog with its Icarus benches and its routed layout from the PDK's OpenROAD flow, a
real-number SystemVerilog model of the stage whose parameters come from block runs, and the
datasheet, doc/datasheet.rst. The modes are built on the schematic of the sampler and control
and judged by rows of the project's own. The model takes the modes as well, the test mode is
judged at a gain of four with CDS, and the datasheet has a section on them.

## Block diagram

```
 INP INN VREF VCMO
   |   |   |    |
 +-v---v---v----v---+   XP, XN    +-------+  OUTP, OUTN   +-----------+
 | sampler          |------------>|  ota  |-------+------>| SAR DAC   |
 | Cs 2 pF, Cf 1 pF |<------------|       |       |       +-----------+
 | output short     |     Cf      +---^---+       +--> testmux --> TOUT
 +--------^---------+                 | VCMFB
          |              +------+     |
          |              | cmfb |-----+  VB replica of one OTA half
          |              +--^---+
          |                 |          +------+
          |                 |          | bias |  VBT VK1 VK2 VBN to ota and cmfb
 +--------+-----------------+--+       +------+
 |          control            |<-- lshift x2 <-- PHI1 PHI2 (DVDD)
 |                             |<-- lshift_static x8 <-- CFG[1:0] TSEL[1:0] HOLD GAIN[1:0] CDS (DVDD)
 +-----------------------------+
```

| Block | File | Contents |
|---|---|---|
| ota | circuit/ota.spice, layout/ota.tcl | PMOS tail and input pair (eight units a side in a common-centroid array), NMOS sinks at 1.2 times the tail, NMOS and PMOS cascodes, top sources driven by VCMFB (four units a side) |
| bias | circuit/bias.spice | rppd beta multiplier, wide-swing cascode bias VK1 and VK2, start-up branch |
| cmfb | circuit/cmfb.spice, layout/cmfb.tcl | C of 0.2 pF and C' of 0.1 pF per side as unit cap_cmim with a ring of dummies, six switches, the VB replica at one sixth of an OTA half |
| sampler | circuit/sampler.spice | twelve 0.25 pF unit cap_cmim a side in groups A (3), B (1) and C (8), each group's phase-1 selection of the input, VCMO or VREF and its phase-2 switches to VCMO or the output, top-plate gates to VCMO or (CDS) to the output, output short |
| testmux | circuit/testmux.spice | two transmission gates from OUTP and OUTN to TOUT |
| lshift | circuit/lshift.spice | DVDD to VDD level shifter with both output polarities, for PHI1 and PHI2 |
| lshift_static | circuit/lshift_static.spice | four-transistor DVDD to VDD level shifter for the eight pins that are static in operation, its input pin driving the source of one pull-down |
| control | circuit/control.spice | HOLD gating, non-overlap made again after it, early and delayed phase 1, the mode register for GAIN and CDS, CFG, TSEL and mode decoding, switch drivers |
| anafold | circuit/anafold.spice | top subcircuit with the wire loads of the nets between the drawn cells, included by the benches |
| anafold_seq | rtl/anafold_seq.sv, flow/ | test sequencer on the 1.2 V standard cells, PHI2 clock, SETTLE_CYCLES = 4 and READ_CYCLES = 8 in production |
| anafold_model | model/anafold_model.sv | real-number model of the whole stage with its test path |

The top ports are VDD, VSS, DVDD, INP, INN, VCMO, VREF, OUTP, OUTN, TOUT and the DVDD-level
inputs PHI1, PHI2, CFG0, CFG1, TSEL0, TSEL1, HOLD, GAIN0, GAIN1 and CDS.

| CFG1 CFG0 | Phase-1 input of the sampling groups, P and N side | Use |
|---|---|---|
| 0 0 | INP, INN | normal operation |
| 0 1 | VCMO, VCMO | inputs shorted |
| 1 0 | VREF, VCMO | positive reference step |
| 1 1 | VCMO, VREF | negative reference step |

## Modes

Each side holds twelve 0.25 pF units in three groups whose top plates all sit on the OTA input,
A (0.75 pF), B (0.25 pF) and C (2 pF). A group changes its role only through the switches on
its bottom plate. GAIN0, GAIN1 and CDS are registered by control at the end of each phase 2,
so a change takes effect from the next whole cycle. With every mode pin low the stage is the
specified gain-of-two stage, and every row of the specification is judged in that state.

| GAIN1 GAIN0 | Gain | Phase 1 | Phase 2 | Feedback factor | Input range on each input |
|---|---|---|---|---|---|
| 0 0, 1 1 | 2 | C samples, A and B reset to VCMO | C to VCMO, A and B on the output | 0.30 | VCMO +/- 0.3 V |
| 0 1 | 4 | A, B and C sample | A on the output, B and C to VCMO | 0.22 | VCMO +/- 0.15 V |
| 1 0 | 1 | A, B and C sample | A, B and C on the output | 0.90 | VCMO +/- 0.6 V |

Gains one and four are flip-around configurations, VOD = ((Cs + Cf) / Cf) VID. The reference
configurations step the output by G (VREF - VCMO), so VREF is set to VCMO + 1.2 V / G (2.4,
1.8 and 1.5 V at gains one, two and four), as every whole-stage bench does. With CDS high the
top plates go to the output of their own side in phase 1 instead of to VCMO, and the output
short stays open, so the OTA offset is stored on every capacitor on the input node and cancels
in phase 2 at every gain. The price is the OTA noise of the unity-gain phase 1, which is frozen
on the input node with the offset.

## Results

Every figure in the tables of this section comes from one run of `.ci/run` on commit 2f92181
on 2026-12-27, in a fresh clone with an empty HOME, which ran `signoff run` on both
configurations side by side. signoff/core.toml ended in SIGNOFF PASS and signoff/anafold.toml
in SIGNOFF OPEN, because its rows gain_swing_high and gain_swing_low fail at ff_hot and are
pending, so the whole stage is not signed off. In the whole-stage
runs of signoff/anafold.toml the ota and cmfb cells are the netlists that Magic extracted from
their layouts (capacitance only) with the fingers regrouped into the schematic's devices, and
bias, sampler, testmux, lshift, lshift_static and control are their schematic netlists, so the netlist column reads "extracted core". signoff's own table labels
these rows "met on the schematic", because it gives a whole-stage row the label of its least
extracted cell. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V,
125 C) and ff_hot (3.6 V, 125 C). Mismatch rows use 40 fixed seeds at tt. The model rows come
from the real-number model with parameters from block runs on the same netlists, and the
logic rows from Icarus and the OpenROAD flow. Every row of this table runs at the specified
gain of two without CDS.

| Row | Limit | Worst | Where | Range over corners or samples | Netlist |
|---|---|---|---|---|---|
| settling | at most 200 ns | 116.6 ns | ss_cold | 67.6 to 116.6 ns | extracted core |
| dc_gain | at least 66 dB | 75.0 dB | ff_hot | 75.0 to 75.7 dB | extracted core |
| gain_swing_high, gain_swing_low (own) | at least 66 dB | 60.8 dB, fails (pending) | ff_hot | 60.8 to 73.5 dB, common-mode loop closed | extracted core |
| output_cm_mismatch | within 15 mV | 5.28 mV | tt, sample 38 | -3.57 to 5.28 mV | extracted core |
| output_cm | within 15 mV | 2.64 mV | ss_hot | 1.84 to 2.64 mV | extracted core |
| inl | at most 0.05 % FS | 0.0111 % FS | ff_hot | 0.0008 to 0.0111 % FS | extracted core |
| offset_mismatch | within 8 mV, mean and 3 sigma | -5.44 mV | tt | mean minus and plus 3 sigma -5.44 and 5.39 mV | extracted core |
| offset | within 8 mV | 0.0001 mV | ff_hot | nominal devices | extracted core |
| noise (estimate from .noise) | at most 300 uVrms at 125 C | 278.3 uVrms | ff_hot | 257.9 to 278.3 uVrms, every corner at 125 C | extracted core |
| supply_current | at most 0.8 mA at tt | 0.464 mA | tt | | extracted core |
| function_tt | at most 1 % FS at tt | 0.038 % FS | tt | | extracted core |
| function | at most 1 % FS | 0.056 % FS | ff_hot | 0.036 to 0.056 % FS | extracted core |
| gain_error (stretch) | none | -0.107 % | ff_hot | -0.107 to -0.071 % | extracted core |
| dm_phase_margin | at least 60 deg | 87.4 deg | ff_hot | 87.4 to 88.8 deg | extracted core |
| cm_phase_margin | at least 45 deg | 75.2 deg | ss_hot | 75.2 to 82.4 deg | extracted core |
| startup | at most 5 us | 2.13 us | ss_hot | 1.64 to 2.13 us | schematic (bias) |
| test_mode | done = 1 | 1 | every corner | 1 at all four corners | extracted core, sequencer in Icarus |
| test_pin_cm (stretch) | within 5 mV | -2.38 mV | ss_hot | -2.38 to -1.73 mV | extracted core |
| testmode_readings (own) | at most 5 mV | 0.78 mV | ss_hot | 0.25 to 0.78 mV | extracted core |
| testmode_levels (own) | at most 25 mV | 7.89 mV | ff_hot | 7.44 to 7.89 mV | extracted core |
| model_agreement | at most 1 mV | 0.192 mV | ff_hot | 0.0084 to 0.192 mV | model against the extracted core |
| thd (stretch) | at most -70 dBc | -77.5 dBc | ff_hot | -100.2 to -77.5 dBc | model |
| sequencer_bench | 0 failures | 0 | | 237 checks (sequencer_checks, at least 6) | RTL in Icarus, around the model |
| sequencer_reset | 0 unknown outputs | 0 | | | RTL in Icarus |
| flow_setup_slack | at least 0 ns | 48.76 ns | slow | 48.76 and 49.49 ns | routed, slow and fast, 5% derate |
| flow_hold_slack | at least 0 ns | 0.080 ns | fast | 0.080 and 0.330 ns | routed, slow and fast, 5% derate |
| flow_violations | 0 | 0 | | | routed |
| control_nonoverlap (own) | at least 1.5 ns | 2.99 ns | ff_hot | 2.99 to 4.96 ns | schematic (control) |
| control_decode (own) | 0 errors | 0 | | all corners, every mode state | schematic (control) |
| static_shift_delay (own) | at most 20 ns | 6.91 ns | ss_hot | 3.45 to 6.91 ns | schematic (lshift_static) |
| static_shift_swing (own) | at least 99 % of VDD | 99.9996 % | ff_hot | 99.9996 to 100 % | schematic (lshift_static) |

The modes are judged by rows of the project's own in the same run, with the mode set by the
deck parameters gain and cds. Each row names its corners and, where it runs at fewer than
four, its reason in signoff/anafold.toml.

| Row | Mode | Limit | Worst | Where | Range | Netlist |
|---|---|---|---|---|---|---|
| settling_sar | gains two and four, SAR client | at most 200 ns | 165.5 ns | ss_cold, gain four | 81.3 to 165.5 ns | extracted core |
| settling_sar_gain1 | gain one, SAR client | at most 200 ns | 82.5 ns | ss_cold | 66.2 and 82.5 ns, ss_hot and ss_cold | extracted core |
| settling_sar_cds | CDS at gain two, SAR client | at most 200 ns | 147.6 ns | ss_cold | 131.8 and 147.6 ns, ss_hot and ss_cold | extracted core |
| function_gain4 | gain four | at most 1 % FS | 0.074 % FS | ff_hot | 0.048 to 0.074 % FS | extracted core |
| function_gain1 | gain one | at most 1 % FS | 0.019 % FS | ff_hot | 0.012 to 0.019 % FS | extracted core |
| gain_error_modes (stretch) | gains four and one | none | -0.141 % | ff_hot, gain four | -0.141 to -0.024 % | extracted core |
| inl_modes | gains one and four | at most 0.05 % FS | 0.0150 % FS | ff_hot, gain four | 0.0014 to 0.0150 % FS at ss_hot and ff_hot | extracted core |
| noise_modes (estimate from .noise) | gains one and four | at most 150 uVrms at the input at 125 C | 138.4 uVrms | ff_hot, gain one | 81.4 to 138.4 uVrms | extracted core |
| noise_cds (estimate from .noise) | CDS at gains one, two and four | at most 200 uVrms at the input at 125 C | 185.8 uVrms | ff_hot, gain two | 106.6 to 185.8 uVrms | extracted core |
| dm_phase_margin_gain1 | gain one, with and without the SAR load | at least 60 deg | 65.1 deg | ff_hot, no SAR load | 65.1 to 81.1 deg | extracted core |
| dm_phase_margin_cds | CDS phase 1, with and without the SAR load | at least 60 deg | 61.4 deg | ss_hot, SAR load on | 61.4 to 87.2 deg | extracted core |
| cds_offset_mismatch | CDS at gain two | within 0.5 mV, mean and 3 sigma | 0.040 mV | tt | mean minus and plus 3 sigma -0.038 and 0.040 mV | extracted core |
| cds_offset | CDS at gain two | within 0.5 mV | -0.0008 mV | ff_hot | nominal devices | extracted core |
| mode_change | GAIN 00 to 01 in phase 2 | at most 0.05 % | 0.0010 % | ff_hot | 0.0001 and 0.0010 %, ss_cold and ff_hot | extracted core |
| test_mode_gain4_cds | gain four with CDS, VREF 1.5 V | done = 1 at tt | 1 | tt | | extracted core, sequencer in Icarus |
| test_mode_gain4_cds_gain | gain four with CDS, VREF 1.5 V | within 1 % at tt | -0.64 % | tt | gain 3.975 from the two reference readings | extracted core, sequencer in Icarus |
| model_agreement_gain1 | gain one | at most 1 mV | 0.060 mV | ff_hot | 0.0013 to 0.060 mV | model against the extracted core |
| model_agreement_gain4 | gain four | at most 1 mV | 0.267 mV | ff_hot | 0.021 to 0.267 mV | model against the extracted core |

The noise rows of the modes are referred to the input, and each is the sum of a phase-1 and a
phase-2 part (ss_cold at 125 C gives the figures of ss_hot). In the CDS phase 1 the SAR's DAC
is off the outputs, as a SAR that converts in phase 1 has it.

| Mode at 125 C | tt | ss_hot | ff_hot |
|---|---|---|---|
| gain one | 65.7 + 115.2 = 132.6 uV | 63.1 + 113.8 = 130.1 uV | 68.7 + 120.2 = 138.4 uV |
| gain four | 65.7 + 52.5 = 84.1 uV | 63.1 + 51.4 = 81.4 uV | 68.7 + 55.0 = 88.0 uV |
| CDS, gain one | 99.3 + 115.2 = 152.1 uV | 93.4 + 113.8 = 147.2 uV | 104.4 + 120.2 = 159.2 uV |
| CDS, gain two | 152.1 + 89.4 = 176.4 uV | 142.4 + 87.5 = 167.1 uV | 160.5 + 93.5 = 185.8 uV |
| CDS, gain four | 99.3 + 52.5 = 112.3 uV | 93.4 + 51.4 = 106.6 uV | 104.4 + 55.0 = 118.0 uV |

The parts add in power, not in amplitude, and each is rounded on its own. The phase margin of the CDS phase 1 is lowest with
the SAR's DAC on the outputs (61.4 deg at ss_hot, 86.5 deg without it), because the 2 um
top-plate switch between each output and the input node adds a lag that grows with the load.

The noise row is the sum of two parts, both estimates from .noise with the extracted core.

| Corner at 125 C | Phase 1, sampled charge | Phase 2, OTA and switches | Total |
|---|---|---|---|
| tt | 197.1 uV | 178.8 uV | 266.1 uV |
| ss_cold, ss_hot | 189.4 uV | 175.0 uV | 257.9 uV |
| ff_hot | 206.1 uV | 187.1 uV | 278.3 uV |

The drawn core is judged alone by signoff/core.toml, of kind analog, in the same run: SIGNOFF
PASS, DRC clean on the kit's deck, LVS matched, and dc_gain 75.0 dB at ff_hot (75.0 to
75.7 dB). The layout fault of that configuration, one input-pair unit drawn on the XN side, is
caught by LVS. The project's own rule script measures LU.b and the wide-metal spacing rules on
both cells.

| Cell | Size | Extracted wiring | Farthest N+ point from a substrate tie | Wide-metal spacing faults |
|---|---|---|---|---|
| ota | 316 x 64.5 um | 1149 fF | 15.3 um | 0 |
| cmfb | 47.0 x 104.2 um | 160 fF | 17.2 um | 0 |

![OTA layout](doc/ota_layout.png)

![CMFB layout](doc/cmfb_layout.png)

The extracted OTA puts about 38 fF of wiring on each of XP and XN, of which about 10 fF is the
pair's gate area that Magic's rules for this kit count once more as wiring. With 272 fF of pair
gate capacitance a side (34 fF a unit in the operating point of ota_ac at tt on the schematic)
and the sampler's estimated 40 fF, the input node comes to about 0.35 pF, its budget.

Two rows are pending, both of this project's own: gain_swing_high and gain_swing_low fail at
ff_hot, 60.8 dB against 66 dB, where the NMOS cascode on the side at 0.6 V has left saturation,
so that half sets the differential gain. No row of the specification binds the gain at the
swing ends: dc_gain (outputs at VCMO) holds at 75.0 dB and inl at 0.0111 % FS there. The other
items of signoff/pending are the project's own: the CI time (see CI time), the lean control
that would cut it, the first operating point of the over-range bench with railed inputs at
ff_passive_slow, and three misses at the crossings of the ranges (see Crossings of the
ranges). gain_swing_high, gain_swing_low, testmode_readings,
testmode_levels, control_nonoverlap, control_decode, static_shift_delay, static_shift_swing and
the rows of the modes are rows of this project's own configuration. The four planted faults of signoff/anafold.toml were caught in the same run:
the start-up kick wired to VBN (startup), the VK1 triode device drawn ten times too wide
(dc_gain, 53.4 to 55.1 dB, which the model's gain parameter follows), the sequencer cleared by
RST_N alone (sequencer_bench), and the nand of group B's output switches left without its gain gate, which
leaves B on the output at a gain of four (function_gain4, 29.4 to 40.8 % FS).

The stage transient at tt below (extracted core, made by `make plots` before the modes and the
larger bias reference, and not made again) shows the differential output settling to twice the sampled input in each phase 2,
with the output shorted in phase 1, and the output common mode held within a few millivolts
of VCMO by the dynamic CMFB.

![Stage transient at tt](doc/stage_tt.png)

## SAR client

The specified load is a plain 2 pF on each output. A SAR converter's DAC holds its charge
between samples, and bench/settle_sar.sp puts such a client on each output in place of the
plain load: a transmission-gate track switch of about 100 ohm at VCMO, on during phase 2 (its
clock follows PHI2 by 3 ns, about the stage's own phase-2 delay), and 2 pF of cap_cmim on the
DAC side that is never reset. Each measured step therefore starts with the DAC at the
opposite full-scale level. The bias reference was raised by 30% for this client (doc/failures.rst).

The table gives the settling time at ss_cold for each state in which the DAC comes back at the
start of phase 2. The plain load and the client of settle_sar come from the CI run above. The
rows for a DAC reset to VCMO or parked come from a variant of the client bench that is not kept
in the project, run once with `signoff sim` at ss_cold on the extracted core with an earlier
cut of the mode register and its drivers. The parked-at-references row at a gain of two was run with the first-cut bias.

| DAC state at the start of phase 2 | Gain two | Gain four |
|---|---|---|
| plain 2 pF load (the specification's bench) | 116.6 ns | |
| reset to VCMO | 119.1 ns | |
| both sides parked at 0 V | 120.8 ns | |
| the previous sample (the client of settle_sar) | 147.6 ns | 165.5 ns |
| parked at the references, 0 V on one side and 2.4 V on the other | 168.6 ns (first-cut bias) | 189.7 ns |

The stage therefore serves a SAR whose DAC is reset to VCMO, parked with both sides at one
level, or left holding the previous sample, with the margins of the settling_sar rows. A DAC
parked at its references costs about 20 to 24 ns more than one that keeps its sample and
leaves about 10 ns of margin at a gain of four at ss_cold. No row covers that state.

## Offset and common mode over 300 seeds

`make mismatch` runs offset and stage_cm on 300 fixed seeds at tt on the schematic netlists,
and `make mismatch-block BLOCK=ota` does the same with mismatch left on in one block only
(scripts/mismatch_only.py copies circuit/ with mm_ok=0 on every other kit device).

The figures below come from `make mismatch` on the schematic netlists of commit 42a2f2b on
2026-12-25, before the modes and the larger bias reference, and were not made again. Every one of the 600 runs converged. Its common-mode figures were made with the
earlier two-cycle stage_cm bench, which mixed the levels after the two input signs and read
up to about 2.4 mV low (doc/failures.rst), and have not been run again with the four-cycle
bench.

| Figure | 300 seeds at tt | Limit |
|---|---|---|
| offset, mean | -0.04 mV | |
| offset, sigma | 1.67 mV | |
| offset, mean minus and plus 3 sigma | -5.06 and 4.97 mV | at most 6 mV (plan), 8 mV (specification) |
| output common mode, range over the samples | -6.87 to 5.21 mV | within 15 mV |
| output common mode, sigma | 1.96 mV | |

The first cut read 7.21 mV from 40 seeds. The contributors were found with mismatch on one
group of OTA devices at a time (scripts/mismatch_only.py), with 40 seeds at tt of a
DC-feedback bench of the schematic OTA that is not kept in the project. The table gives the OTA's input-referred
sigma, which reaches the stage input about 1.7 times larger.

| OTA devices with mismatch | First cut | This release |
|---|---|---|
| input pair | 1.06 mV (four units a side, 60/0.5 um) | 0.79 mV (eight units a side, 30/0.5 um) |
| top sources | 0.64 mV (70/1 um) | 0.26 mV (four units a side, 40/2 um) |
| sinks | 0.37 mV (280/3 um) | 0.40 mV (four units a side, 96/4 um) |
| PMOS and NMOS cascodes | 0.01 and 0.02 mV | not run again |
| whole OTA | 1.42 mV | 0.95 mV |

Mismatch in the sampler, the CMFB and the control block alone moved the stage offset by
0.02 mV or less (40 seeds of the offset bench each, on the schematic with this release's sizes, run
before the wire loads moved to the top level and the start of the rig changed). `make mismatch-block BLOCK=cmfb` on the
same netlists (300 seeds, every run converged) puts nearly all of the common-mode spread in the
CMFB, whose VB replica reaches the output one for one: sigma 1.88 mV of the 1.96 mV with
every block, from -5.13 to 5.10 mV, while its share of the offset stays below 0.00001 mV. The extracted cells, and every change to a
netlist, deal new draws to the same seeds. The 40-seed figures of the sign-off run above
(-3.95 and 3.93 mV for the offset, -4.69 to 6.51 mV for the common mode) lie inside the
300-seed ones. The offset bench now also reads the offset with CDS in a second cycle, so
`make mismatch` gives it over the 300 seeds as well. A run of `make mismatch` on the circuits
of commit cfcff59 was stopped after 225 stage_cm samples, before its offset samples, because 5
of them had lost their operating point (doc/failures.rst); the 300 seeds have not been run
again since the rig's gmin stepping changed, so the table above still holds the figures of
42a2f2b.

## Crossings of the ranges

`make crossings` runs every bench once at four points inside the specified ranges that no
locked corner covers: ss at 3.6 V and -40 C, ff at 2.7 V and 125 C, ss with the bcs passives
at 2.7 V and 125 C, and ff with the wcs passives at 3.6 V and -40 C, with the modes and the
over-range bench (bench/overrange.sp) among them. doc/crossings.rst holds the results of its
run on the circuits of commit cfcff59, in which the last benches did not finish within the
time-out because a sign-off run shared the machine. The gain at the swing ends and the phase
margins there come from `signoff sim` of ota_ac, ota_loop, cm_loop and mode_loop at the four
points on commit 2f92181. The gain at the swing ends fails the 66 dB of the gain_swing rows at
both 2.7 V hot points, 57.7 dB at ss with the bcs passives and 61.6 dB at ff, and the CDS phase
margin with the SAR load fails its 60 deg at ss with the bcs passives, 57.4 deg (both in
signoff/pending); every other row that ran held. The model bench was not run at the crossings
after the modes came into the model. The over-range bench was run again at all four crossings on the circuits of commit
3dc417a: at the two 2.7 V hot crossings the sample after the over-range one is 0.07 and 0.11%
off a later sample of the same input, above the 0.05% settling accuracy, and at ff_passive_slow
the present control loses the first operating point of the run (both in signoff/pending).

## Getting started

```
make setup
make check
```

`make setup` makes a Python environment in build/venv with numpy, scipy, pytest, matplotlib and
klayout. `make check` draws the OTA and CMFB layouts with Magic into build/layout, extracts
them and regroups their fingers into the schematic's devices (build/regrouped), compiles
the sequencer for the testmode bench, runs `signoff run` on every configuration in signoff/
side by side, prints the pending list and runs the
tests of the project's scripts. `.ci/run` does the same on a fresh machine after installing
what it needs.

The benches need ngspice 45 (with its Icarus co-simulation library ivlng), Icarus Verilog,
Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Magic, Netgen and KLayout,
with the IHP SG13G2 kit under $PDK_ROOT, and the project's sign-off tool `signoff`. signoff is a tool this project needs and
does not contain. It supplies the kit models, corners and mismatch seeds to the decks in
bench/, extracts the drawn cells, runs the kit's DRC and LVS, runs the decks and judges every
figure against the limits of signoff/anafold.limits.toml and signoff/core.limits.toml. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. While a block is being designed, one bench at
one corner is run with

```
signoff sim signoff/anafold.toml settle --corner tt
```

and `--schematic` runs it on the schematic of the drawn cells. `make sequencer` runs the
sequencer's Icarus benches alone, `make flow` the OpenROAD flow (into build/flow, with
doc/seq_layout.png), and `make plots` remakes every curve of the datasheet from fresh runs,
one simulation at a time (about 18 minutes).

| Configuration | Kind | Cells | Rows |
|---|---|---|---|
| signoff/anafold.toml | models | all eight, ota and cmfb extracted from their layouts and regrouped | every row of the specification, and the own rows; the model, sequencer and flow as command benches |
| signoff/core.toml | analog | ota and cmfb, drawn | dc_gain on the extracted core, tie_distance and wide_space_violations from the project's rule script, DRC, LVS and the layout fault |

## Benches

| Bench | Deck | Figures |
|---|---|---|
| stage | bench/stage.sp | function_pct, gain_error_pct, idd_ma from four levels at the SAR instants |
| settle | bench/settle.sp | settle_ns, worse of the -FS to +FS and +FS to -FS changes, against the value of a phase 2 held for 1.245 us |
| settle_sar | bench/settle_sar.sp | settle_ns as settle, with the SAR client on each output in place of the plain load |
| mode_change | bench/mode_change.sp | mode_change_pct, GAIN from 00 to 01 100 ns into a phase 2: that phase's sample against a held gain-two sample and the next against a held gain-four sample |
| stage_cm | bench/stage_cm.sp | vocm_mv, the steady common mode of the worse input sign extrapolated from four cycles, with vocm_pos_mv, vocm_neg_mv and vocm_last_mv |
| inl | bench/inl.sp | inl_pct over a 17-level staircase |
| offset | bench/offset.sp | vos_mv with the inputs shorted, then vos_cds_mv in the next cycle, CDS having risen in the first phase 2 |
| testmode | bench/testmode.sp | the sequencer in Icarus (d_cosim, SETTLE_CYCLES = 2, READ_CYCLES = 4) drives the stage; done, the six test-pin readings, cm_error_mv, reading_error_mv, level_error_mv, and ref_gain_error_pct, the gain from the two reference readings against the gain of the run |
| noise | bench/noise.sp | vn_uvrms, vn_phase1_uv and vn_phase2_uv |
| noise_mode | bench/noise_mode.sp | vn_in_uv, vn_in_phase1_uv and vn_in_phase2_uv referred to the input, in any mode, with the SAR's DAC off the outputs in the CDS phase 1 |
| mode_loop | bench/mode_loop.sp | pm_deg by double injection at a gain of one or in the CDS phase 1, with or without the SAR load |
| ota_ac | bench/ota_ac.sp | gain_db, and gain_high_db and gain_low_db with one output at 1.8 V and 0.6 V, the common-mode loop closed |
| ota_loop, cm_loop | bench/ota_loop.sp, bench/cm_loop.sp | pm_deg by double injection, the two runs combined by bench/loop_gain.inc (tested on loops of known gain in tests/test_loop_gain.py) |
| startup | bench/startup.sp | time_us from a fast and a slow supply ramp against a separately solved live current, the reference current taken from a tail unit on VBT |
| lshift | bench/lshift.sp | static_delay_ns and static_swing_pct of lshift_static, each output loaded by a control gate and 10 fF, with the same figures of lshift beside them |
| control | bench/control.sp | nonoverlap_ns with HOLD changed inside both phases, decode_errors over the CFG and TSEL states and the eight states of GAIN and CDS, with mode changes in the middle of phase 2, late in phase 1 and under HOLD |
| rules | scripts/layout_rules.py | tie_distance_um (LU.b) and wide_space_violations on the drawn GDS |
| model | scripts/model_bench.py, bench/model/ | block runs for the model's parameters, the full-scale step on the model and on the transistors at gains two, one and four (vod_error_mv, vod_error_gain1_mv, vod_error_gain4_mv), thd_dbc from a 100 kHz sine through the model |
| sequencer | bench/sequencer.sh, bench/sequencer_tb.sv, bench/sequencer_reset_tb.sv | failures and checks of the bench around the model with the production counts, at a gain of two and at a gain of four with CDS (VREF 1.5 V), and of a held model at TSEL = 11, which must leave TOUT open; unknown_outputs after reset |
| flow | flow/run_flow.sh, scripts/flow_figures.py | setup_slack_ns, hold_slack_ns and violations of the routed sequencer |

Every whole-stage transient includes bench/rig.inc, which adds the 2 pF SAR loads to
bench/rig_core.inc. The core of the rig holds the supplies, the 1 kohm references, the 200 ohm
inputs, the mode pins and VREF from the deck parameters gain (1, 2 or 4, default 2) and cds
(0 or 1, default 0), and the converged start: an initial condition on VCMFB at the VB of an
operating point solved just before, a common-mode servo on the output ports that is released
at the first time step, and initial conditions that start the mode register of control in the
state of the mode pins. A bench that changes the gain or CDS during the run sets
gain_next or cds_next and t_next. Decks that read the outputs at fixed instants let the time
step grow to 10 ns between clock edges, the settle decks to 1 ns. A row runs a bench in a mode with signoff's at key. Every bench probes ports
and the nets between cells only. bench/inl.sp and bench/testmode.sp are generated by
bench/generate.py. The testmode bench runs the sequencer in Icarus from
build/cosim/testmode_sequencer.vvp, which `make cosim` compiles from bench/testmode_sequencer.sv
and the RTL. scripts/post.py turns the waveforms of the settle, stage, stage_cm, inl and
startup benches into figures, and tests/ holds the tests of every script.

## CI time

`.ci/run` of commit 2f92181, in a fresh clone with an empty HOME and the shared folder beside
it, took 48 min 4 s of wall time and 20,757 CPU seconds (20,652 s user and 105 s system, from
/usr/bin/time) on this 8-core machine on 2026-12-27, exit 0, with signoff/core.toml at SIGNOFF
PASS and signoff/anafold.toml at SIGNOFF OPEN (45 of 47 rows met, the two gain_swing rows
pending, 4 of 4 faults caught), and 389 tests passed. The circuits are those of commit c7073d6,
whose run on 2026-12-26 took 29 min 12 s and 12,054 CPU seconds with every figure of the
tables above the same except the corrected rows, so the host was slower: one offset run at tt
(`signoff sim --samples 0 -j 1`, run alone) took 63.4 CPU s on 2026-12-27 against 33.7 s on
2026-12-26. Either figure is over the budget of 10,000 CPU seconds, which a machine of two
cores needs to finish within the 120 minutes of CI, so the CI time stays in signoff/pending.
The per-bench figures below were taken on 2026-12-26.

The cost of a run follows the transistors of the stage, because ngspice spends most of it
evaluating the PSP devices. Against commit 9efdb2a the stage went from 864 to 614 transistor
instances as ngspice sees them, each subcircuit expanded: the OTA from 224 to 37 and the CMFB
from 52 to 23 (with its six MIM units) by the regrouped extraction, and the eight static
level shifters from 80 to 32. Control keeps its 418 transistors, 68% of the stage, because the
lean control of 282 lost an operating point in the mismatch runs (doc/failures.rst). One
offset run at tt (two clock cycles, `signoff sim` run alone) took 62.6 CPU s on commit 9efdb2a
and 33.7 s on commit c7073d6. In ngspice alone on the same deck it took 38.7 s with the present
control and 28.8 s with the lean one. The sequencer bench lets its stage models step at 0.05 ns, which left every
reading unchanged to 1 uV and took it from 304 to 58 s.

The same run takes more CPU time when eight runs share the machine: the offset run at tt took
51 s of wall time, single-threaded, inside the CI run. The figures below are one run of each
bench at tt, run alone or two at a time with `signoff sim --corner tt --samples 0 -j 1` on the
circuits of commit c7073d6, with the runs that each bench makes in .ci/run.

| Bench | CPU s of one run at tt | Runs in .ci/run | Estimate for .ci/run (s) |
|---|---|---|---|
| stage_cm | 50 | 44 (4 corners and 40 mismatch samples of 1.95 us) | 2,213 |
| testmode | 358 | 5 (4 corners of 16.5 us and one at a gain of four with CDS) | 1,791 |
| inl | 200 | 8 (4 corners of 8.5 us, and 4 more at gains one and four) | 1,599 |
| offset | 34 | 44 (4 corners and 40 mismatch samples of 1 us) | 1,484 |
| model | 197 | 4 (4 corners: block runs, three transistor steps, model runs) | 790 |
| settle_sar | 65 | 12 (12 runs of 3.5 us) | 780 |
| stage | 52 | 12 (4 corners of 2 us at each of the three gains) | 628 |
| control | 154 | 4 (4 corners of 7 us) | 615 |
| settle | 63 | 4 (4 corners of 3.5 us) | 252 |
| flow | 67 | 1 (no corner) | 67 |
| sequencer | 60 | 1 (no corner) | 60 |
| noise_mode | 4 | 15 (15 runs) | 53 |
| ota_ac | 13 | 4 (4 corners) | 53 |
| mode_loop | 2 | 16 (16 runs) | 34 |
| noise | 8 | 4 (4 corners at 125 C) | 32 |
| cm_loop | 8 | 4 (4 corners) | 31 |
| ota_loop | 6 | 4 (4 corners) | 22 |
| startup | 4 | 4 (4 corners) | 15 |
| lshift | 2 | 4 (4 corners) | 6 |

The estimate multiplies the run at tt by the runs of .ci/run, so it leaves out the spread over
the corners. mode_change runs only at ss_cold and ff_hot (two runs of about 50 s of wall time in .ci/run). The planted
faults rerun their rows at every corner (110 s of wall time in .ci/run). The CPU seconds of a
run with several deck parameters (testmode, inl, stage, settle_sar, noise_mode, mode_loop) are
the mean over the runs that `signoff sim` made at tt.

The share that does not scale with the stage was timed on its own in a clone of commit
38be566: `make setup` 17 s, the layouts, their regrouping and the co-simulation build 5 s, the
flow 84 s, the sequencer benches 62 s (timed on commit 3dc417a, after the change above), the tests 54 s, and the drawn
core's configuration signoff/core.toml about 45 s, which with the package installation comes
to about 300 CPU seconds. The rest is whole-stage simulation, and most of it is control: scaled
by the offset run at tt (38.7 to 28.8 s), the lean control would bring the same .ci/run to
about 9,000 CPU seconds at the host speed of 2026-12-26.

## Documents

- doc/design_review.rst lists the faults found in the plan and what covers each.
- doc/failures.rst records each design failure met so far, with its cause and fix.
- doc/crossings.rst holds the results at the crossings of the ranges.
- doc/datasheet.rst is the datasheet of the IP, with its curves.
- doc/extraction.rst describes how the drawn cells are extracted and regrouped for simulation, and compares the regrouped netlists with one device for each finger.
