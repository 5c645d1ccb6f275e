# anafold-driver

anafold-driver is a fully differential switched-capacitor amplifier with a gain of two on IHP
SG13G2 (sg13_hv devices, cap_cmim and rppd). It drives the 10-bit, 2 MS/s SAR converter of a
microcontroller and settles a full-scale step to 0.05% within 200 ns from 2.7 to 3.6 V and
from -40 to 125 C. A folded-cascode OTA with a PMOS input pair closes the loop around 2 pF
sampling and 1 pF feedback capacitors per side, and a dynamic switched-capacitor CMFB holds the
output common mode at VCMO. A test mode lets a wafer-sort tester read each output on one pin.

This release is the whole stage in transistors with its core, the OTA and the CMFB, drawn in
Magic, checked by DRC and LVS and simulated as extracted in every whole-stage run. The other
analog blocks are simulated from their schematic netlists. It also holds the test sequencer in
SystemVerilog with its Icarus benches and its routed layout from the PDK's OpenROAD flow, a
real-number SystemVerilog model of the stage whose parameters come from block runs, and the
datasheet, doc/datasheet.rst.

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
 |          control            |<-- lshift x7 <-- PHI1 PHI2 CFG[1:0] TSEL[1:0] HOLD (DVDD)
 +-----------------------------+
```

| Block | File | Contents |
|---|---|---|
| ota | circuit/ota.spice, layout/ota.tcl | PMOS tail and input pair (eight units a side in a common-centroid array), NMOS sinks at 1.2 times the tail, NMOS and PMOS cascodes, top sources driven by VCMFB (four units a side) |
| bias | circuit/bias.spice | rppd beta multiplier, wide-swing cascode bias VK1 and VK2, start-up branch |
| cmfb | circuit/cmfb.spice, layout/cmfb.tcl | C of 0.2 pF and C' of 0.1 pF per side as unit cap_cmim with a ring of dummies, six switches, the VB replica at one sixth of an OTA half |
| sampler | circuit/sampler.spice | Cs and Cf of unit cap_cmim, input, reference and VCMO selection, top-plate, reset and output-short gates |
| testmux | circuit/testmux.spice | two transmission gates from OUTP and OUTN to TOUT |
| lshift | circuit/lshift.spice | DVDD to VDD level shifter with both output polarities |
| control | circuit/control.spice | HOLD gating, non-overlap made again after it, early and delayed phase 1, CFG and TSEL decoding, switch drivers |
| anafold | circuit/anafold.spice | top subcircuit with the wire loads of the nets between the drawn cells, included by the benches |
| anafold_seq | rtl/anafold_seq.sv, flow/ | test sequencer on the 1.2 V standard cells, PHI2 clock, SETTLE_CYCLES = 4 and READ_CYCLES = 8 in production |
| anafold_model | model/anafold_model.sv | real-number model of the whole stage with its test path |

The top ports are VDD, VSS, DVDD, INP, INN, VCMO, VREF, OUTP, OUTN, TOUT and the DVDD-level
inputs PHI1, PHI2, CFG0, CFG1, TSEL0, TSEL1 and HOLD.

| CFG1 CFG0 | Phase-1 input of CsP and CsN | Use |
|---|---|---|
| 0 0 | INP, INN | normal operation |
| 0 1 | VCMO, VCMO | inputs shorted |
| 1 0 | VREF, VCMO | positive reference step |
| 1 1 | VCMO, VREF | negative reference step |

## Results

Every figure in the table comes from one run of `make signoff` on commit bab40a0 on
2026-12-25, which ran `signoff run` on both configurations side by side. Both ended in
SIGNOFF PASS. In the whole-stage
runs of signoff/anafold.toml the ota and cmfb cells are the netlists that Magic extracted from
their layouts (capacitance only), and bias, sampler, testmux, lshift and control are their
schematic netlists, so the netlist column reads "extracted core". signoff's own table labels
these rows "met on the schematic", because it gives a whole-stage row the label of its least
extracted cell. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V,
125 C) and ff_hot (3.6 V, 125 C). Mismatch rows use 40 fixed seeds at tt. The model rows come
from the real-number model with parameters from block runs on the same netlists, and the
logic rows from Icarus and the OpenROAD flow.

| Row | Limit | Worst | Where | Range over corners or samples | Netlist |
|---|---|---|---|---|---|
| settling | at most 200 ns | 138.0 ns | ss_cold | 78.8 to 138.0 ns | extracted core |
| dc_gain | at least 66 dB | 75.9 dB | ff_hot | 75.9 to 76.6 dB | extracted core |
| gain_swing_high, gain_swing_low (own) | at least 66 dB | 69.4 dB | ff_hot | 69.4 to 74.5 dB | extracted core |
| output_cm_mismatch | within 15 mV | 6.22 mV | tt, sample 24 | -4.14 to 6.22 mV | extracted core |
| output_cm | within 15 mV | 2.51 mV | ss_hot | 1.74 to 2.51 mV | extracted core |
| inl | at most 0.05 % FS | 0.0059 % FS | ff_hot | 0.0007 to 0.0059 % FS | extracted core |
| offset_mismatch | within 8 mV, mean and 3 sigma | -5.28 mV | tt | mean minus and plus 3 sigma -5.28 and 4.79 mV | extracted core |
| offset | within 8 mV | 0.0001 mV | ff_hot | nominal devices | extracted core |
| noise (estimate from .noise) | at most 300 uVrms at 125 C | 278.9 uVrms | ff_hot | 259.0 to 278.9 uVrms, every corner at 125 C | extracted core |
| supply_current | at most 0.8 mA at tt | 0.356 mA | tt | | extracted core |
| function_tt | at most 1 % FS at tt | 0.035 % FS | tt | | extracted core |
| function | at most 1 % FS | 0.045 % FS | ff_hot | 0.034 to 0.045 % FS | extracted core |
| gain_error (stretch) | none | -0.087 % | ff_hot | -0.087 to -0.067 % | extracted core |
| dm_phase_margin | at least 60 deg | 97.7 deg | ss_cold | 97.7 to 99.2 deg | extracted core |
| cm_phase_margin | at least 45 deg | 98.5 deg | ff_hot | 98.5 to 100.7 deg | extracted core |
| startup | at most 5 us | 2.26 us | ss_hot | 1.75 to 2.26 us | schematic (bias) |
| test_mode | done = 1 | 1 | every corner | 1 at all four corners | extracted core, sequencer in Icarus |
| test_pin_cm (stretch) | within 5 mV | -2.79 mV | ss_hot | -2.79 to -2.05 mV | extracted core |
| testmode_readings (own) | at most 5 mV | 0.79 mV | ss_hot | 0.25 to 0.79 mV | extracted core |
| testmode_levels (own) | at most 25 mV | 8.53 mV | ss_hot | 8.23 to 8.53 mV | extracted core |
| model_agreement | at most 1 mV | 0.094 mV | ss_hot | 0.0024 to 0.094 mV | model against the extracted core |
| thd (stretch) | at most -70 dBc | -87.3 dBc | ff_hot | -100.5 to -87.3 dBc | model |
| sequencer_bench | 0 failures | 0 | | 222 checks (sequencer_checks, at least 6) | RTL in Icarus, around the model |
| sequencer_reset | 0 unknown outputs | 0 | | | RTL in Icarus |
| flow_setup_slack | at least 0 ns | 48.76 ns | slow | 48.76 and 49.49 ns | routed, slow and fast, 5% derate |
| flow_hold_slack | at least 0 ns | 0.080 ns | fast | 0.080 and 0.330 ns | routed, slow and fast, 5% derate |
| flow_violations | 0 | 0 | | | routed |
| control_nonoverlap (own) | at least 1.5 ns | 3.38 ns | ff_hot | 3.38 to 5.71 ns | schematic (control) |
| control_decode (own) | 0 errors | 0 | | all corners | schematic (control) |

The noise row is the sum of two parts, both estimates from .noise with the extracted core.

| Corner at 125 C | Phase 1, sampled charge | Phase 2, OTA and switches | Total |
|---|---|---|---|
| tt | 197.6 uV | 179.3 uV | 266.9 uV |
| ss_cold, ss_hot | 189.9 uV | 176.1 uV | 259.0 uV |
| ff_hot | 206.7 uV | 187.3 uV | 278.9 uV |

The drawn core is judged alone by signoff/core.toml, of kind analog, in the same run: SIGNOFF
PASS, DRC clean on the kit's deck, LVS matched, and dc_gain 75.9 dB at ff_hot (75.9 to
76.6 dB). The layout fault of that configuration, one input-pair unit drawn on the XN side, is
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

No binding row is pending. gain_swing_high, gain_swing_low, testmode_readings,
testmode_levels, control_nonoverlap and control_decode are rows of this project's own
configuration. The three planted faults of signoff/anafold.toml were caught in the same run:
the start-up kick wired to VBN (startup), the VK1 triode device drawn ten times too wide
(dc_gain, 54.1 to 55.7 dB, which the model's gain parameter follows) and the sequencer cleared by
RST_N alone (sequencer_bench).

The stage transient at tt below (extracted core, made by `make plots`) shows the differential output settling to twice the sampled input in each phase 2,
with the output shorted in phase 1, and the output common mode held within a few millivolts
of VCMO by the dynamic CMFB.

![Stage transient at tt](doc/stage_tt.png)

## Offset and common mode over 300 seeds

`make mismatch` runs offset and stage_cm on 300 fixed seeds at tt on the schematic netlists,
and `make mismatch-block BLOCK=ota` does the same with mismatch left on in one block only
(scripts/mismatch_only.py copies circuit/ with mm_ok=0 on every other kit device).

The figures below come from `make mismatch` on the schematic netlists of commit 42a2f2b on
2026-12-25. Every one of the 600 runs converged. Its common-mode figures were made with the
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
every block, from -5.13 to 5.10 mV, while its share of the offset stays below 0.00001 mV. The extracted cells deal new draws to the
same seeds, and the 40-seed figures of the sign-off run above (-5.28 and 4.79 mV) agree with
the 300-seed ones.

## Crossings of the ranges

`make crossings` runs every bench once at four points inside the specified ranges that no
locked corner covers: ss at 3.6 V and -40 C, ff at 2.7 V and 125 C, ss with the bcs passives
at 2.7 V and 125 C, and ff with the wcs passives at 3.6 V and -40 C. doc/crossings.rst holds
the results with the run that made them. The testmode, stage_cm and model benches were run
there again after the sequencer, the four-cycle stage_cm bench and the model came in, and every
row held.

## Getting started

```
make setup
make check
```

`make setup` makes a Python environment in build/venv with numpy, scipy, pytest, matplotlib and
klayout. `make check` draws the OTA and CMFB layouts with Magic into build/layout, compiles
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
| signoff/anafold.toml | models | all seven, ota and cmfb extracted from their layouts | every row of the specification, and the own rows; the model, sequencer and flow as command benches |
| signoff/core.toml | analog | ota and cmfb, drawn | dc_gain on the extracted core, tie_distance and wide_space_violations from the project's rule script, DRC, LVS and the layout fault |

## Benches

| Bench | Deck | Figures |
|---|---|---|
| stage | bench/stage.sp | function_pct, gain_error_pct, idd_ma from four levels at the SAR instants |
| settle | bench/settle.sp | settle_ns, worse of the -FS to +FS and +FS to -FS changes, against the value of a phase 2 held for 1.245 us |
| stage_cm | bench/stage_cm.sp | vocm_mv, the steady common mode of the worse input sign extrapolated from four cycles, with vocm_pos_mv, vocm_neg_mv and vocm_last_mv |
| inl | bench/inl.sp | inl_pct over a 17-level staircase |
| offset | bench/offset.sp | vos_mv with the inputs shorted |
| testmode | bench/testmode.sp | the sequencer in Icarus (d_cosim, SETTLE_CYCLES = 2, READ_CYCLES = 4) drives the stage; done, the six test-pin readings, cm_error_mv, reading_error_mv, level_error_mv |
| noise | bench/noise.sp | vn_uvrms, vn_phase1_uv and vn_phase2_uv |
| ota_ac | bench/ota_ac.sp | gain_db, and gain_high_db and gain_low_db with one output at 1.8 V and 0.6 V |
| ota_loop, cm_loop | bench/ota_loop.sp, bench/cm_loop.sp | pm_deg by double injection |
| startup | bench/startup.sp | time_us from a fast and a slow supply ramp against a separately solved live current, the reference current taken from a tail unit on VBT |
| control | bench/control.sp | nonoverlap_ns with HOLD changed inside both phases, decode_errors over all sixteen states |
| rules | scripts/layout_rules.py | tie_distance_um (LU.b) and wide_space_violations on the drawn GDS |
| model | scripts/model_bench.py, bench/model/ | block runs for the model's parameters, the full-scale step on the model and on the transistors (vod_error_mv), thd_dbc from a 100 kHz sine through the model |
| sequencer | bench/sequencer.sh, bench/sequencer_tb.sv, bench/sequencer_reset_tb.sv | failures and checks of the bench around the model with the production counts, unknown_outputs after reset |
| flow | flow/run_flow.sh, scripts/flow_figures.py | setup_slack_ns, hold_slack_ns and violations of the routed sequencer |

Every whole-stage transient includes bench/rig.inc, which holds the supplies, the 1 kohm
references, the 200 ohm inputs, the 2 pF SAR loads and the converged start: an initial
condition on VCMFB at the VB of an operating point solved just before, and a common-mode
servo on the output ports that is released at the first time step. Every bench probes ports
and the nets between cells only. bench/inl.sp and bench/testmode.sp are generated by
bench/generate.py. The testmode bench runs the sequencer in Icarus from
build/cosim/testmode_sequencer.vvp, which `make cosim` compiles from bench/testmode_sequencer.sv
and the RTL. scripts/post.py turns the waveforms of the settle, stage, stage_cm, inl and
startup benches into figures, and tests/ holds the tests of every script.

## CI time

`make signoff` of commit bab40a0 took 17 min 21 s of wall time and 7,578 CPU seconds on this
8-core machine, with both configurations side by side (signoff/core.toml finished within 2
minutes). Whole `.ci/run` runs in a fresh clone, with an empty HOME and the shared folder
beside it, then took 18 min 40 s (7,910 CPU seconds) for commit f8357f5, 19 min 7 s (8,017 CPU
seconds) for 531a96a and 16 min 59 s (7,193 CPU seconds) for 8493f5c on the same machine, each
with the same figures to the last printed digit and both configurations at SIGNOFF PASS. The
longest single run was testmode at ss_cold, 351 s. The 300-seed, crossing and plot targets are
not part of CI. The heaviest benches of the run of commit bab40a0 were

| Bench | Runs | Seconds |
|---|---|---|
| stage_cm | 4 corners and 40 mismatch samples of 1.95 us | 2,627 |
| testmode | 4 corners of 16.5 us with the sequencer in Icarus | 1,325 |
| offset | 4 corners and 40 mismatch samples of 0.5 us | 901 |
| inl | 4 corners of 8.5 us | 792 |
| model | 4 corners: block runs, the step on the transistors to 0.96 us, two model runs | 634 |
| settle | 4 corners of 3.5 us | 327 |

Each figure is the sum of the wall times of the runs of one bench, each run single-threaded,
with eight runs at a time. The remaining benches took 805 seconds together, of which the
sequencer benches took 86 s and the flow 64 s. One whole-stage clock cycle (the offset bench
at tt, with its two operating points) took 11.9 s on the schematic and 21.0 s with the
extracted OTA, which keeps one device for each finger, 224 in place of 37.

## Documents

- doc/design_review.rst lists the faults found in the plan and what covers each.
- doc/failures.rst records each design failure met so far, with its cause and fix.
- doc/crossings.rst holds the results at the crossings of the ranges.
- doc/datasheet.rst is the datasheet of the IP, with its curves.
