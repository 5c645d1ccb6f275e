anafold-driver datasheet
========================

anafold-driver is a fully differential switched-capacitor amplifier with a gain of two for
IHP SG13G2. It drives the 10-bit, 2 MS/s SAR converter of a microcontroller and settles a
2.4 V differential full-scale step to 0.05% within 200 ns, from 2.7 to 3.6 V and from -40 to
125 C. A folded-cascode OTA with a PMOS input pair closes the loop around 2 pF sampling and
1 pF feedback capacitors per side, and a dynamic switched-capacitor CMFB holds the output
common mode at VCMO. Every analog device is an sg13_hv transistor, a cap_cmim capacitor or an
rppd resistor. Two pins select a gain of one or four in place of two, and a third pin turns
on correlated double sampling (CDS) of the OTA offset. A test mode routes either output to
one pin for a wafer-sort tester.

This edition describes two states of the stage. The mode pins GAIN1, GAIN0 and CDS in the
block diagram and the pin table, and the Modes section, describe the stage of commit 04a3b1d,
which added the gains of one and four, CDS and a 30% larger bias reference. The figures of the
Modes section come from the sign-off run of that commit, except where a figure names another
run. Every other section describes the stage of commit bab40a0, which had no mode pins, and
its figures and curves were not made again on the later circuits. The larger bias reference
raises the supply current at tt from 0.36 to 0.46 mA and shortens the settling at ss_cold
from 138 to 116 ns.

Block diagram
-------------

::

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
    |          control            |<-- lshift x2 <-- PHI1 PHI2
    |                             |<-- lshift_static x8 <-- CFG1 CFG0 TSEL1 TSEL0 HOLD
    +-----------------------------+                          GAIN1 GAIN0 CDS

The OTA and the CMFB are the drawn core. The bias generator, sampler, test multiplexer, level
shifters and control block are simulated from their schematic netlists.

PHI1 and PHI2 reach control through a level shifter whose input is a gate. The eight static
pins use a smaller shifter of four transistors, in which the pin drives the source of one
pull-down, so the driver of each static pin sinks about 0.15 pC from VDD when the pin falls
(a peak of about 0.12 mA for about 1 ns, from the level-shifter testbench at ff 3.6 V -40 C
with wcs passives and at the locked corners on commit 300f905), and each static pin takes effect
within 6.91 ns of its edge (static_shift_delay at ss_hot in the sign-off run of commit c7073d6).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - Analog supply and ground.
   * - DVDD
     - supply
     - Supply of the logic inputs. The level shifters translate them to VDD.
   * - INP, INN
     - analog input
     - Differential input, sampled in phase 1 when CFG is 00.
   * - VCMO
     - analog input
     - Output common-mode reference. It also feeds the top plates in phase 1, the bottom
       plates in phase 2 and the inputs of the shorted and reference configurations.
   * - VREF
     - analog input
     - Reference of the two reference-step configurations.
   * - OUTP, OUTN
     - analog output
     - Differential output to the SAR DAC.
   * - TOUT
     - analog output
     - Test pin. It shows OUTP or OUTN as selected by TSEL, and floats otherwise.
   * - PHI1, PHI2
     - logic input
     - Non-overlapping clock phases: sampling (PHI1) and amplification (PHI2).
   * - CFG1, CFG0
     - logic input
     - Selection of the phase-1 input (table below).
   * - TSEL1, TSEL0
     - logic input
     - Test pin selection: 01 routes OUTP to TOUT, 10 routes OUTN, 00 and 11 leave TOUT
       open.
   * - HOLD
     - logic input
     - Keeps the stage in phase 2 while asserted, so the outputs are held as DC.
   * - GAIN1, GAIN0
     - logic input
     - Gain selection (see Modes).
   * - CDS
     - logic input
     - Correlated double sampling of the OTA offset while high (see Modes).

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - CFG1 CFG0
     - Phase-1 input of CsP and CsN
     - Use
   * - 0 0
     - INP, INN
     - normal operation
   * - 0 1
     - VCMO, VCMO
     - inputs shorted, for offset and common mode
   * - 1 0
     - VREF, VCMO
     - positive reference step
   * - 1 1
     - VCMO, VREF
     - negative reference step

Operating conditions
--------------------

The electrical characteristics below hold under these conditions, which are also those of the
testbenches.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - VDD
     - 2.7
     - 3.3
     - 3.6
     - V
     -
   * - DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - VCMO
     -
     - 1.2
     -
     - V
     - 1 kohm source
   * - VREF
     -
     - 1.8
     -
     - V
     - 1 kohm source, gain of two
   * - Differential input, VINP - VINN
     - -0.6
     -
     - 0.6
     - V
     - 200 ohm per input, common mode 1.2 V, gain of two
   * - Clock frequency
     -
     - 2
     -
     - MHz
     -
   * - Load on OUTP and on OUTN
     -
     - 2
     -
     - pF
     - SAR DAC
   * - Load on TOUT
     -
     - 20 pF, 1 Mohm
     -
     -
     - tester

Normal operation
----------------

The stage runs on the two clock phases at 2 MHz, with CFG, TSEL and HOLD at zero. While PHI1
is high, the sampling capacitors Cs track the input with their top plates at VCMO, the
feedback capacitors Cf are reset, and OUTP is shorted to OUTN so that the outputs cannot rail.
Bottom-plate sampling is used. The top-plate switches open on an early copy of the falling
PHI1 edge and the input switches about 2 ns later. While PHI2 is high, the bottom plates of Cs
go to VCMO and Cf closes around the OTA, so the differential output settles from zero to

::

    VOUTP - VOUTN = (Cs / Cf) (VINP - VINN) = 2 (VINP - VINN)

Every amplification starts from the reset, so the output at the sampling instant does not
depend on the previous sample. The CMFB precharges its divider capacitors to VCMO and VB in
phase 1 and averages the outputs onto the gates of the OTA's top current sources in phase 2.

The SAR converter samples OUTP and OUTN 200 ns after PHI2 rises. The control block makes the
non-overlap again after HOLD is applied, so the phases at the pins need only a small gap (4 ns
in the testbenches) and no change of HOLD can turn both phases on together. The times in the
table are those of the testbenches. The non-overlap figures come from the control testbench
of the sign-off run described under the electrical characteristics, on the schematic of the
control block and the level shifters.

::

                               240 245                       445         490 495 ns
                                |   |                         |           |   |
        PHI1  ~~~~~~~~~~~~~~~~~~\_____________________________________________/~~~~~~~
        PHI2  ______________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________
                                    |<------- 200 ns -------->|
                                                  SAR samples ^

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Timing at the pins
     - Min
     - Typ
     - Max
     - Unit
   * - Clock period
     -
     - 500
     -
     - ns
   * - PHI1 high, PHI2 high
     -
     - 245
     -
     - ns
   * - Gap between the phases
     -
     - 4
     -
     - ns
   * - Clock rise and fall times
     -
     - 1
     -
     - ns
   * - Sampling instant after PHI2 rises
     -
     - 200
     -
     - ns
   * - Non-overlap made by the control block
     - 3.38
     - 3.44
     - 5.71
     - ns

Modes
-----

The sampler holds twelve unit cap_cmim capacitors of 0.25 pF on each side in three groups,
A (0.75 pF), B (0.25 pF) and C (2 pF). The top plates of every group stay on the OTA input of
their side (XP or XN), and a group changes its role only through the switches on its bottom
plate. With GAIN0, GAIN1 and CDS low the stage is the specified gain-of-two stage, and every
row of the specification is judged in that state. The specification sets no limit for the
other modes, so the limits in this section are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Pin
     - Type
     - Function
   * - GAIN1, GAIN0
     - logic input, DVDD
     - Gain selection (table below).
   * - CDS
     - logic input, DVDD
     - Correlated double sampling of the OTA offset while high.

Each mode pin reaches the control block through a level shifter of its own. The control block
registers the three pins at the end of each phase 2, as phase 1 begins, so a pin can change at
any time and the new mode takes effect from the next whole cycle. The mode does not change
while HOLD is asserted.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 32 16

   * - GAIN1 GAIN0
     - Gain
     - Phase 1
     - Phase 2
     - Feedback factor
   * - 0 0, 1 1
     - 2
     - C samples, A and B are reset to VCMO
     - C to VCMO, A and B on the output
     - 0.30
   * - 0 1
     - 4
     - A, B and C sample
     - A on the output, B and C to VCMO
     - 0.22
   * - 1 0
     - 1
     - A, B and C sample
     - A, B and C on the output
     - 0.90

At a gain of two, C is the sampling capacitor Cs and A with B is the feedback capacitor Cf, as
described under Normal operation. Gains of four and one are flip-around configurations, in
which the feedback groups sample the input as well:

::

    VOUTP - VOUTN = ((Cs + Cf) / Cf) (VINP - VINN)

with Cs + Cf = 3 pF and Cf = 0.75 pF at a gain of four or 3 pF at a gain of one. Every group
that samples takes the phase-1 input selected by CFG.

Input range and reference
~~~~~~~~~~~~~~~~~~~~~~~~~

Every gain keeps the 2.4 V differential full scale at the output, so the input range on each
input is VCMO plus and minus 0.6 V / G. The reference configurations step the differential
output by G (VREF - VCMO), so a tester that reads them at a gain G sets VREF to
VCMO + 1.2 V / G. The test sequencer and the readings under Test mode are those of a gain of
two, and the test mode is also judged at a gain of four with CDS and VREF at 1.5 V (rows
test_mode_gain4_cds and test_mode_gain4_cds_gain). An input beyond the range pulls the OTA
input below VSS at the phase-2 edge: with INP at 3.6 V at a gain of four, XP fell to -0.90 V
at ss, 3.6 V and -40 C, and the next sample was within 0.038% of a later one (the overrange
bench, run once with ``signoff sim`` on the circuits of commit 908de62, schematic sampler).

.. list-table::
   :header-rows: 1
   :widths: 10 34 24 32

   * - Gain
     - Input range on each input
     - Differential input
     - VREF for the reference steps, VCMO at 1.2 V
   * - 1
     - VCMO - 0.6 V to VCMO + 0.6 V
     - -1.2 to 1.2 V
     - 2.4 V
   * - 2
     - VCMO - 0.3 V to VCMO + 0.3 V
     - -0.6 to 0.6 V
     - 1.8 V
   * - 4
     - VCMO - 0.15 V to VCMO + 0.15 V
     - -0.3 to 0.3 V
     - 1.5 V

Correlated double sampling
~~~~~~~~~~~~~~~~~~~~~~~~~~

With CDS high the top plates are connected to the output of their own side in phase 1 instead
of to VCMO, and the output short stays open. The OTA then sits in unity feedback and its offset
is stored on every capacitor on the input node, so the offset cancels in phase 2 at every gain.
The bottom plates are switched as without CDS. The price is the OTA noise of the unity-gain
phase 1, which is frozen on the input node together with the offset.

Characteristics of the modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the sign-off run of commit 04a3b1d (``.ci/run`` on a fresh clone,
both configurations at SIGNOFF PASS), with the OTA and CMFB extracted from their layouts
(capacitance only) and the other blocks as schematic netlists. Each figure comes from the row
of that run named in the last column. Min and max are the extremes over the four corners
unless the row names fewer. The noise is referred to the input and is an estimate from
.noise.

.. list-table::
   :header-rows: 1
   :widths: 38 9 9 8 11 25

   * - Parameter
     - Min
     - Max
     - Unit
     - Limit
     - Row, corners
   * - Settling of the 2.4 V differential step to 0.05% with the SAR client, gains two and
       four
     - 81.4
     - 165.6
     - ns
     - at most 200
     - settling_sar, worst at gain four and ss_cold, gain two at most 147.7
   * - The same at a gain of one
     - 66.4
     - 82.7
     - ns
     - at most 200
     - settling_sar_gain1, ss_hot and ss_cold
   * - The same with CDS at a gain of two
     - 131.9
     - 147.7
     - ns
     - at most 200
     - settling_sar_cds, ss_hot and ss_cold
   * - Largest error of the sampled output against G VID, gain four
     - 0.048
     - 0.074
     - % FS
     - at most 1
     - function_gain4, worst at ff_hot
   * - The same at a gain of one
     - 0.012
     - 0.019
     - % FS
     - at most 1
     - function_gain1, worst at ff_hot
   * - Static gain error against four (stretch)
     - -0.141
     - -0.095
     - %
     - none
     - gain_error_modes, worst at ff_hot
   * - Static gain error against one (stretch)
     - -0.036
     - -0.024
     - %
     - none
     - gain_error_modes
   * - Endpoint INL over a 2.4 Vpp differential output, gains one and four
     - 0.0014
     - 0.0146
     - % FS
     - at most 0.05
     - inl_modes, ss_hot and ff_hot, worst at gain four and ff_hot
   * - Input noise at 125 C, gains one and four
     - 81.1
     - 136.9
     - uVrms
     - at most 150
     - noise_modes, tt, ss_hot and ff_hot, worst at gain one and ff_hot
   * - Input noise at 125 C with CDS, gains one, two and four
     - 105.7
     - 183.6
     - uVrms
     - at most 200
     - noise_cds, tt, ss_hot and ff_hot, worst at gain two and ff_hot
   * - Phase margin, differential loop at a gain of one, with and without the SAR load
     - 65.1
     - 81.1
     - deg
     - at least 60
     - dm_phase_margin_gain1, worst at ff_hot without the load; sign-off run of commit 2f92181
   * - Phase margin of the CDS phase 1, with and without the SAR load
     - 61.4
     - 87.2
     - deg
     - at least 60
     - dm_phase_margin_cds, worst at ss_hot with the load; sign-off run of commit 2f92181
   * - Input-referred offset with CDS at a gain of two, mean minus and plus 3 sigma of 40
       seeds
     - -0.043
     - 0.034
     - mV
     - within 0.5
     - cds_offset_mismatch, tt
   * - Input-referred offset with CDS at a gain of two, nominal devices
     - -0.0008
     -
     - mV
     - within 0.5
     - cds_offset, the largest magnitude, at ff_hot
   * - Error of a sample when GAIN changes from 00 to 01 100 ns into phase 2
     - 0.0001
     - 0.0010
     - %
     - at most 0.05
     - mode_change, ss_cold and ff_hot

The mode-change row compares the sample of the phase in which GAIN changes with a held
gain-two sample and the sample of the next cycle with a held gain-four sample. The phase
margin of the CDS phase 1 is lowest with the SAR's DAC on the outputs (86.5 deg without it at
ss_hot, sign-off run of commit 2f92181), because the top-plate switch between each output and the input node adds a lag that
grows with the load.

Offset against noise
~~~~~~~~~~~~~~~~~~~~

CDS holds the input-referred offset at a gain of two within 0.05 mV (mean minus and plus
3 sigma of 40 seeds), against -3.92 and 4.23 mV without it (offset_mismatch in the same run),
and costs noise. The noise is the sum in power of a phase-1 part, the charge frozen on the
input node, and a phase-2 part from the OTA and the switches. CDS leaves the phase-2 part as it
is and raises the phase-1 part at tt from 65.6 to 98.3 uV at gains of one and four and to
150.6 uV at a gain of two. A gain of two pays the most, because the frozen charge reaches the
input as (Cs + Cf + Cp) / (G Cf), which is 1.7 at a gain of two against 1.1 at gains of one
and four (Cp is the 0.35 pF rest of the input node). In the CDS phase 1 the SAR's DAC is off
the outputs, as a SAR that converts in phase 1 has it. The noise rows run ss_cold at 125 C,
which gives the figures of ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Input noise at 125 C (uVrms)
     - tt
     - ss_hot
     - ff_hot
   * - Gain one
     - 131.4
     - 129.0
     - 136.9
   * - Gain one, CDS
     - 150.4
     - 145.8
     - 157.1
   * - Gain two
     - 132.4
     - 128.4
     - 138.5
   * - Gain two, CDS
     - 174.7
     - 165.7
     - 183.6
   * - Gain four
     - 83.8
     - 81.1
     - 87.6
   * - Gain four, CDS
     - 111.2
     - 105.7
     - 116.7

The gain-two row without CDS is the noise row of the specification in the same run (264.8,
256.7 and 276.9 uVrms at the output) divided by two. CDS therefore adds about 14% to the input
noise at a gain of one and about a third at gains of two and four.

SAR client
~~~~~~~~~~

The specified load is a plain 2 pF on each output, but a SAR converter's DAC keeps its charge
from one sample to the next. The settle_sar testbench puts such a client on each output: a
transmission-gate track switch of about 100 ohm at VCMO, on during phase 2 with its clock 3 ns
after PHI2, and 2 pF of cap_cmim on the DAC side that is never reset. Each measured step
therefore starts with the DAC at the opposite full-scale level. The table gives the settling
time at ss_cold for each state in which the DAC can come back at the start of phase 2.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - DAC state at the start of phase 2
     - Gain two (ns)
     - Gain four (ns)
   * - Plain 2 pF load, the specification's testbench
     - 116.5
     -
   * - Reset to VCMO
     - 119.1
     -
   * - Both sides parked at 0 V
     - 120.8
     -
   * - The previous sample, the client of settle_sar
     - 147.7
     - 165.6
   * - Parked at the references, 0 V on one side and 2.4 V on the other
     - 168.6
     - 189.7

The plain-load and previous-sample rows come from the sign-off run of commit 04a3b1d. The
other rows come from a variant of the client testbench that the project does not keep, run
once at ss_cold with ``signoff sim`` on the extracted core with an earlier cut of the mode
register and its drivers, and the parked-at-references figure at a gain of two was made
before the bias reference was raised by 30%.

The stage serves a SAR whose DAC is reset to VCMO, parked with both sides at one level, or left
holding the previous sample, with the margins of the settling_sar rows. A DAC parked at its
references costs about 20 to 24 ns more than one that keeps its sample and leaves about 10 ns
of margin at a gain of four at ss_cold. No row covers that state.

Settling curves
~~~~~~~~~~~~~~~

The curves are made by ``make plots`` (scripts/plot_settle_modes.py) from their own
``signoff sim`` runs at ss_cold, the slowest corner, with the OTA and CMFB extracted from their
layouts and the other blocks as schematic netlists. They were made on the circuits of commit
908de62, whose control block differs from that of the sign-off run in the drivers of the
groups. The settling times that these runs printed at a gain of two with the plain load
(116.6 ns) and at a gain of four with the SAR client (165.5 ns) are within 0.1 ns of the
sign-off run.

.. figure:: settle_gains_ss_cold.png

   Settling error of the full-scale step at gains of one, two and four with the plain 2 pF
   load at ss_cold, from ``signoff sim -j 1 signoff/anafold.toml settle --corner ss_cold
   --at gain=1 --samples 0`` and the same at gain=2 and gain=4 (extracted core). The output
   is settled 52.8, 116.6 and 133.2 ns after PHI2 rises. The spikes 255 ns into the phase are
   the feedthrough of the input step that the testbench applies while phase 2 is held.

.. figure:: settle_sar_gain4_ss_cold.png

   Settling error at a gain of four at ss_cold with the plain 2 pF load and with the SAR
   client, from the gain=4 run above and ``signoff sim -j 1 signoff/anafold.toml settle_sar
   --corner ss_cold --at gain=4 --samples 0`` (extracted core). The DAC that comes back
   holding the opposite sample first pulls each output the wrong way, and the output is
   settled 165.5 ns after PHI2 rises against 133.2 ns with the plain load.

Test mode
---------

The test sequencer anafold_seq runs the stage through three configurations for a wafer-sort
tester and shows each output in turn on TOUT, which the tester loads with 20 pF and 1 Mohm.
It is synthesised from SystemVerilog onto the PDK's 1.2 V standard cells, runs on the rising
edges of PHI2 and drives CFG, TSEL and HOLD of the stage at DVDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - PHI2
     - input
     - Clock, the amplification phase of the stage.
   * - RST_N
     - input
     - Active-low reset. Clears every register at once, without a clock.
   * - TEST
     - input
     - Test request from the tester. Low clears every register at once, as RST_N does.
       High is synchronised by two flip-flops.
   * - CFG[1:0], TSEL[1:0], HOLD
     - output
     - To the stage pins of the same names. All zero outside the test sequence.
   * - DONE
     - output
     - High from the end of the third configuration until TEST falls.

RST_N and TEST low act at once and are released on a PHI2 edge, so a tester that stops the
clock after TEST falls still leaves CFG, TSEL and HOLD at zero. The third PHI2 edge after TEST
rises sets the first configuration. Each configuration then takes SETTLE_CYCLES of normal
operation with its CFG, followed by HOLD, which keeps the stage in phase 2 so that the outputs
are held as DC. OUTP is routed to TOUT for READ_CYCLES and OUTN for the next READ_CYCLES. The
edge that ends the OUTN window releases HOLD and sets the next configuration.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 18 36

   * - Step
     - CFG1 CFG0
     - Expected OUTP
     - Expected OUTN
     - Purpose
   * - 1
     - 0 1
     - VCMO
     - VCMO
     - offset, and common mode as the mean of the two readings
   * - 2
     - 1 0
     - VCMO + (VREF - VCMO)
     - VCMO - (VREF - VCMO)
     - positive reference step
   * - 3
     - 1 1
     - VCMO - (VREF - VCMO)
     - VCMO + (VREF - VCMO)
     - negative reference step, gain from the difference of steps 2 and 3

With VCMO at 1.2 V and VREF at 1.8 V the expected levels are 1.2 V, 1.8 V and 0.6 V. The
sequencer's production counts are its parameter defaults, SETTLE_CYCLES = 4 and
READ_CYCLES = 8, so DONE rises 62 or 63 PHI2 cycles after TEST, about 31 us at 2 MHz. A TSEL
change dumps the 20 pF of the test pin onto the other held output, which takes about 1.5 us to
recover, so READ_CYCLES must be at least 4. The tester reads each output at the end of its
window. The table counts the PHI2 rising edges after TEST rises, with S = SETTLE_CYCLES and
R = READ_CYCLES, for the first configuration. The next one starts on edge 3 + S + 2R.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 12 44

   * - PHI2 edge after TEST
     - CFG1 CFG0
     - HOLD
     - TSEL1 TSEL0
     - Tester
   * - 1 and 2
     - 0 0
     - 0
     - 0 0
     - TEST passes the synchroniser
   * - 3 to 2 + S
     - 0 1
     - 0
     - 0 0
     - the stage runs with its inputs shorted
   * - 3 + S to 2 + S + R
     - 0 1
     - 1
     - 0 1
     - reads OUTP before edge 3 + S + R
   * - 3 + S + R to 2 + S + 2R
     - 0 1
     - 1
     - 1 0
     - reads OUTN before edge 3 + S + 2R

A held output has a DC output resistance of 5.8 to 6.2 kohm over the corners, and the
multiplexer gate 114 ohm at tt and 314 ohm at ss_hot at 1.2 V (both from the block runs of the
model bench in the sign-off run of commit bab40a0). The tester's 1 Mohm therefore lowers each
held output and its reading by about 0.6%, 7 mV at 1.2 V and 11 mV at 1.8 V. A reading is
accepted when it lies within 40 mV of its expected level: 25 mV for the held output, which
carries the offset and the common-mode error, and 15 mV for the test-pin load.

The testmode bench of the same run drives the stage from the sequencer, simulated in Icarus
through the co-simulation of ngspice with SETTLE_CYCLES = 2 and READ_CYCLES = 4, and reads the
test pin 5 ns before each window ends. Every reading passed at every corner, and DONE rose.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Test-pin reading (V)
     - 1, OUTP
     - 1, OUTN
     - 2, OUTP
     - 2, OUTN
     - 3, OUTP
     - 3, OUTN
   * - Expected
     - 1.2
     - 1.2
     - 1.8
     - 0.6
     - 0.6
     - 1.8
   * - tt
     - 1.1950
     - 1.1959
     - 1.7915
     - 0.6001
     - 0.5988
     - 1.7922
   * - ss_hot, the largest errors
     - 1.1945
     - 1.1952
     - 1.7907
     - 0.6002
     - 0.5992
     - 1.7909

The sequencer bench runs the RTL with its production counts around the model in Icarus. It
checks every output after each PHI2 edge against the schedule above, the six readings at the
end of their windows within 20 mV of the expected levels, DONE, and the clearing of every
output at once when TEST falls during a reading, when RST_N falls, and when TEST falls after
the clock has stopped. A reset test counts the outputs that are unknown after RST_N falls at
power-up. In the run of commit bab40a0 the bench made 222 checks with no failure and no output
was unknown.

The sequencer is placed and routed by the PDK's OpenROAD flow (``make flow``), timed at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5% derate. It holds
16 flip-flops in 91 standard cells on a 102 x 102 um die. The worst setup slack is 48.76 ns,
set by the 50 ns bound on RST_N and TEST, the worst hold slack 0.080 ns at the fast corner,
and the router left no violation.

.. figure:: seq_layout.png

   Routed layout of the sequencer, from ``make flow``.

Electrical characteristics
--------------------------

Min and max are the extremes over the corners tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C),
ss_hot (2.7 V, 125 C) and ff_hot (3.6 V, 125 C), with the passives at their wcs corner for
ss and their bcs corner for ff. Typ is the tt figure. Mismatch rows use 40 fixed seeds at
tt. Every figure comes from the sign-off run of commit bab40a0 (``make signoff``), with the OTA
and CMFB extracted from their layouts (capacitance only) and the other blocks as schematic
netlists, except where the row says otherwise. The noise is an estimate from .noise, because
ngspice has no periodic noise analysis. Stretch rows are reported and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 10 16 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Specification
     - Note
   * - Settling of the 2.4 V differential step to 0.05% of its final value
     - 78.8
     - 103.1
     - 138.0
     - ns
     - at most 200
     - worst at ss_cold
   * - Open-loop differential DC gain, outputs at VCMO
     - 75.9
     - 75.9
     - 76.6
     - dB
     - at least 66
     -
   * - Open-loop differential DC gain, one output at 1.8 V and the other at 0.6 V, with the
       common-mode loop closed as the CMFB holds it in the amplification phase
     - 60.8
     - 72.2
     - 73.5
     - dB
     - at least 66 (own row)
     - fails at ff_hot, pending; sign-off run of commit 2f92181
   * - Output common mode minus VCMO at the sampling instant, steady level after the worse
       input sign
     - 1.74
     - 1.88
     - 2.51
     - mV
     - within 15
     - nominal devices
   * - Output common mode minus VCMO at the sampling instant, 40 seeds
     - -4.14
     -
     - 6.22
     - mV
     - within 15
     - tt
   * - Endpoint INL over a 2.4 Vpp differential output, 17 levels
     - 0.0007
     - 0.0013
     - 0.0059
     - % FS
     - at most 0.05
     - worst at ff_hot
   * - Input-referred offset before trim, mean minus and plus 3 sigma of 40 seeds
     - -5.28
     -
     - 4.79
     - mV
     - within 8
     - tt
   * - Input-referred offset before trim, nominal devices
     - 0.04
     - 0.08
     - 0.11
     - uV
     - within 8
     -
   * - Differential output noise at 125 C, sampled kT/C included (estimate from .noise)
     - 259.0
     - 266.9
     - 278.9
     - uVrms
     - at most 300
     - every corner at 125 C
   * - Supply current from VDD, normal operation
     - 0.251
     - 0.356
     - 0.533
     - mA
     - at most 0.8 at tt
     - only tt is judged
   * - Largest error of the sampled output against 2 VID
     - 0.034
     - 0.035
     - 0.045
     - % FS
     - at most 1
     - four levels
   * - Static gain error against 2 (stretch)
     - -0.087
     - -0.070
     - -0.067
     - %
     - none
     - trimmed by the SAR reference
   * - Phase margin, differential loop
     - 87.4
     - 87.7
     - 88.8
     - deg
     - at least 60
     - sign-off run of commit 2f92181
   * - Phase margin, common-mode loop, worse of the two phases
     - 75.2
     - 81.5
     - 82.4
     - deg
     - at least 45
     - sign-off run of commit 2f92181
   * - Bias start-up time, worse of a 100 ns and a 10 us supply ramp
     - 1.75
     - 1.80
     - 2.26
     - us
     - at most 5
     - bias on the schematic
   * - Common mode from the test-pin readings against the output common mode (stretch)
     - -2.79
     - -2.27
     - -2.05
     - mV
     - within 5
     -
   * - THD, 2.4 Vpp at 100 kHz (stretch)
     - -100.5
     - -99.1
     - -87.3
     - dBc
     - at most -70
     - model, worst at ff_hot
   * - Model against transistors, differential output 200 ns into the amplification phase
     - 0.002
     - 0.002
     - 0.094
     - mV
     - at most 1
     - model with parameters from block runs
   * - Test-pin reading against the output it shows
     - 0.25
     - 0.29
     - 0.79
     - mV
     - none
     - sequencer in Icarus, SETTLE_CYCLES = 2
   * - Held output against its expected level in the test mode
     - 8.23
     - 8.23
     - 8.53
     - mV
     - none
     - sequencer in Icarus, SETTLE_CYCLES = 2

The supply current at ss_cold, ss_hot and ff_hot is the idd_ma that the stage testbench
prints at those corners in the same run, where only tt is judged.

Typical performance curves
--------------------------

Each curve below is made by ``make plots`` from its own ``signoff sim`` run, with the OTA and
CMFB extracted from their layouts and the other blocks as schematic netlists. The curves were
made on the circuits of commit ddd676e, which are those of the sign-off run, and every figure
that these runs printed agrees with the table above to the digits given there, except the gain
sweep, which was made again on commit 2f92181 with the common-mode loop closed. The output
common mode of the table comes from the four-cycle stage_cm bench, which the eight-cycle
curve below confirms.

.. figure:: settle_tt.png

   Settling error of the full-scale step at tt, from ``signoff sim signoff/anafold.toml settle
   --corner tt`` (extracted core). The output enters the 0.05% band 103.1 ns after PHI2
   rises in both directions, and its error at the sampling instant is under 0.001%.

.. figure:: settle_ss_cold.png

   The same at ss_cold, the slowest corner, from ``signoff sim signoff/anafold.toml settle
   --corner ss_cold`` (extracted core). The output is settled 138.0 ns after PHI2 rises,
   62 ns before the sampling instant, where its error is 0.0006%.

.. figure:: inl.png

   Endpoint INL at tt and ff_hot, from ``signoff sim signoff/anafold.toml inl --corner
   tt,ff_hot`` (extracted core).

.. figure:: gain_sweep.png

   Open-loop differential gain against the differential output level at tt and at ff_hot,
   the corner with the least gain at the swing ends, from bench/gain_sweep.sp (extracted
   core, commit 2f92181). That testbench steps the output level of the open-loop setup of
   bench/ota_ac.sp from -1.2 to +1.2 V in 0.1 V steps, with the common-mode loop closed as
   the CMFB holds it in the amplification phase, and is not part of the sign-off. The gain
   falls from 75.3 dB at the centre to 72.2 dB (tt) and 60.8 dB (ff_hot) at the ends. At
   ff_hot it is below 66 dB at 1.1 V and beyond; at 1.2 V the NMOS cascode on the output at
   0.6 V has left saturation.

.. figure:: output_cm.png

   Output common mode against VCMO over eight cycles of alternating full-scale input at tt and
   ff_hot, from bench/cm_wave.sp (extracted core). The spikes at the phase changes are gone
   well before the sampling instants (circles). In the last two cycles the common mode at the
   sampling instant is 1.9 mV after a positive input and 0.2 mV after a negative one at tt
   (1.7 and -0.1 mV at ff_hot). The output_cm figures of the table, 1.88 mV at tt and
   1.74 mV at ff_hot, are the level after a positive input, extrapolated from four cycles of
   bench/stage_cm.sp.

.. figure:: noise.png

   The two parts of the output noise at 125 C and their root sum square, an estimate from
   .noise, from ``signoff sim signoff/anafold.toml noise`` at each corner (extracted core).
   The noise row is judged at 125 C, so ss_cold runs at 125 C as well and equals ss_hot.

.. figure:: stage_tt.png

   Stage transient at tt with four input levels, from ``signoff sim signoff/anafold.toml
   stage --corner tt`` (extracted core).

Model
-----

anafold_model (model/anafold_model.sv) is a real-number SystemVerilog model of the whole stage
for system simulation and for records too long for the transistors. It runs in Icarus Verilog
(``iverilog -g2012``) with a fixed step of 0.01 ns. Its analog pins (INP, INN, VCMO, VREF,
OUTP, OUTN, TOUT) are real, in volts, and its logic pins (PHI1, PHI2, HOLD, CFG[1:0],
TSEL[1:0], GAIN[1:0], CDS) are those of the stage at DVDD. The model holds a single-pole OTA with finite gain
that falls towards the swing ends, its GBW and its slew current, the charge equations of both
phases with the input-node parasitic, a first-order common-mode loop, the phase delays and the
non-overlap of the control block, and the test path with the CFG selection, HOLD, the two
multiplexer gates, the held output resistance and the 20 pF and 1 Mohm test pin.

Every parameter is a ``parameter real`` whose default is a tt figure of the model bench: that
of the run of commit 2f92181 for GAIN_HIGH_DB, GAIN_LOW_DB, CM_FC1_HZ and CM_FC2_HZ, which the
corrected measurements changed, and of earlier runs for the rest, of which HOLD_ON_NS,
HOLD_OFF_NS, CP_F and INPUT_OFFSET_V differ from that run's tt figures. The model bench
(scripts/model_bench.py) measures each one at each corner from block runs on the same
netlists as the stage (extracted OTA and CMFB), runs the model and the transistor stage on the
full-scale step of the settle testbench, and compares the differential output 200 ns into the
amplification phase. The figures below come from the sign-off run of commit 2f92181 (``.ci/run``
on a fresh clone, 2026-12-27).

.. list-table::
   :header-rows: 1
   :widths: 20 34 10 10 10 10 6

   * - Parameter
     - Block run
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - GAIN_DB
     - OTA open loop in the phase-2 network, outputs at VCMO
     - 75.26
     - 75.32
     - 75.74
     - 75.04
     - dB
   * - GAIN_HIGH_DB
     - the same with the outputs at 1.8 V and 0.6 V, the common-mode loop closed
     - 72.21
     - 73.49
     - 66.61
     - 60.77
     - dB
   * - GBW_HZ
     - the same, unity-gain frequency with LOAD_F
     - 49.6
     - 39.5
     - 39.3
     - 62.1
     - MHz
   * - LOAD_F
     - capacitance on each output in phase 2
     - 3.61
     - 3.96
     - 3.99
     - 3.30
     - pF
   * - SLEW_A
     - output current of one side at full input
     - 77.0
     - 53.7
     - 85.5
     - 117.4
     - uA
   * - CS_F
     - sampling capacitor
     - 2.004
     - 2.202
     - 2.204
     - 1.806
     - pF
   * - CF_F
     - charge on the input node per output volt, Cf with the OTA's gate charge
     - 1.0022
     - 1.1013
     - 1.1020
     - 0.9033
     - pF
   * - CP_F
     - rest of the input node
     - 0.345
     - 0.346
     - 0.338
     - 0.350
     - pF
   * - CM_FC2_HZ
     - common-mode loop crossover in phase 2
     - 6.76
     - 6.07
     - 5.44
     - 7.02
     - MHz
   * - P2_RISE_NS
     - PHI2 pin to the phase-2 switches
     - 3.32
     - 5.01
     - 8.26
     - 3.24
     - ns
   * - R_MUX_OHM
     - multiplexer gate at 1.2 V
     - 114
     - 195
     - 314
     - 125
     - ohm
   * - R_HELD_OHM
     - held output resistance
     - 4964
     - 5078
     - 5349
     - 4971
     - ohm

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Full-scale step, 200 ns into phase 2
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Model (V)
     - 1.19907
     - 1.19911
     - 1.19887
     - 1.19848
   * - Transistors, extracted core (V)
     - 1.19908
     - 1.19914
     - 1.19901
     - 1.19867
   * - Difference (mV), at most 1
     - 0.0084
     - 0.024
     - 0.135
     - 0.192
   * - THD of the model (dBc), at most -70 (stretch)
     - -95.9
     - -100.2
     - -84.9
     - -77.5

The THD is taken from a 100 kHz, 2.4 Vpp differential sine through the model alone, clocked
at 2 MS/s and read 200 ns into each phase 2, from a coherent record of 80 samples over four
periods after ten cycles of warm-up, with harmonics 2 to 9. It comes from the gain that falls
towards the swing ends.

The model is accurate where it is compared, once the output has settled. Step waveforms
compared at tt while the model was written, which CI does not repeat, differ by tens of
millivolts during the first 25 ns of slewing, and the model settles about 4% more slowly, so
it is within 1.5 mV by 100 ns and within 0.1 mV by 150 ns. Its output common mode at the
sampling instant is 2.7 to 3.9 mV below the transistors' in the run of commit bab40a0, and the
drift of the common mode while HOLD is asserted is not modelled. After a TSEL change the test
pin recovers in about 0.5 us in the model, set by the slew current into 20 pF, against about
1.5 us expected from the transistors.

Modes in the model
~~~~~~~~~~~~~~~~~~

GAIN and CDS enter a mode register that takes them when the phase-2 request falls, as in the
control block, and the model writes the role of each group in both phases into its charge
equations. With CDS the input node and the output of each side are one node in phase 1, which
the OTA drives to its offset. Left unconnected, GAIN and CDS are low. At TSEL = 11 both
multiplexer gates are off and TOUT is open, as in the circuit. Three parameters join those
above, each from a block run at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Parameter
     - Block run
     - tt
   * - CA_F
     - group A, from a copy of the sampler in the gain-four phase 2 (A on the output, B and
       C on VCMO), measured as CF_F
     - 0.7515 pF
   * - CB_F
     - group B, CF_F less CA_F
     - 0.2505 pF
   * - INPUT_OFFSET_V
     - input offset of the OTA in the open-loop run with the outputs at VCMO
     - 19 pV (nominal devices)

Group C is CS_F, and CF_F less CA_F and CB_F (0.1 to 0.3 fF) is the OTA's own gate charge,
which stays in the feedback path at every gain. The model bench runs the full-scale step on
the model and on the transistors at gains of two, one and four in one run of each corner and
compares the differential output 200 ns into phase 2.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Difference at 200 ns (mV), at most 1
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain two
     - 0.0086
     - 0.0237
     - 0.139
     - 0.197
   * - Gain one
     - 0.0010
     - 0.0015
     - 0.0171
     - 0.0611
   * - Gain four
     - 0.0217
     - 0.0247
     - 0.134
     - 0.274

These figures come from the sign-off run of commit d75140b (``.ci/run`` on a fresh clone). The sequencer's bench also runs the model at a gain
of four with CDS and VREF at 1.5 V and checks its six readings, and holds a model at
TSEL = 11 to check that neither output is loaded.

Layout
------

The drawn core is the OTA and the CMFB, each drawn by a Magic script from the PDK's device
generators and checked by DRC and LVS. The nets between the two cells are at the top level.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Cell
     - Size
     - Contents
   * - ota
     - 316 x 64.5 um
     - input pair of eight units a side in a common-centroid array, interdigitated sinks,
       cascodes and top sources
   * - cmfb
     - 47.0 x 104.2 um
     - C of 0.2 pF and C' of 0.1 pF per side as unit cap_cmim with a ring of dummies, six
       switches and the VB replica

.. figure:: ota_layout.png

   Layout of the ota cell.

.. figure:: cmfb_layout.png

   Layout of the cmfb cell.
