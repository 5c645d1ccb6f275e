Extraction of the drawn cells
=============================

The drawn cells ota and cmfb are simulated from netlists in which the fingers that Magic extracts
are regrouped into exactly the devices of their schematics, with the same names, order, width,
length and number of fingers, and with every extracted wiring capacitance kept. ``make regroup``
writes them to build/regrouped/ota.spice and build/regrouped/cmfb.spice from the GDS files of
``make layout``. The ``extracted`` key of each cell's ``[[cell]]`` entry, in signoff/anafold.toml
and signoff/core.toml, names these files, so signoff's pex check matches each one against its
schematic and requires at least half of Magic's own capacitance before any bench simulates it.
The targets signoff, test, plots and crossings build them first, and a failed build leaves no
netlist behind.

The kit draws its 3 nm length and width error once for each device instance, whatever the
instance's size. Signoff's own extraction gives one instance for each finger (224 in the OTA, 20
of them shorted dummies, against 37 devices in its schematic), which averages that error over too
many instances and reads a smaller offset than the schematic does. Merging each parallel set into
one instance loses the averaging over the drawn units and reads a larger one (Design review,
R21). Fewer instances also make every whole-stage run cheaper.

Flow
----

layout/extract.tcl runs in Magic on one cell (``CELL``, ``GDS`` and ``OUT`` in the environment).
It flattens the cell, because Magic finds a device only where its layers share a cell, and
extracts it with the settings of signoff's extraction: capacitance only (``extract no
resistance``), ``ext2spice lvs`` and ``ext2spice cthresh 0``. The port labels of the GDS become
the net names. It leaves CELL_flat.ext and CELL_flat.spice in build/regrouped/CELL/.

scripts/regroup.py then reads four inputs:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - What is taken from it
   * - Magic's .ext file
     - every device with the position of its gate, w and l, and the diffusion area and perimeter
       of each terminal; the length unit from its scale line (0.005 um on this kit)
   * - ext2spice's netlist
     - the ports and every capacitor, on the same node names as the .ext file
   * - the GDS
     - the diffusion strips (Activ, 1/0), one for each unit that the layout script places
   * - the schematic
     - the devices, their order and their nets

The devices come from the .ext file, where each finger keeps the areas of its own terminals, and
not from ext2spice's netlist, which lists them in another order.

Regrouping rules
----------------

1. A transistor whose gate, drain, source and bulk are on one net, or a cap_cmim whose plates
   are, is a dummy and is dropped.
2. The fingers on one diffusion strip that share all their nets form a unit. Each cap_cmim is a
   unit of its own. The OTA's GDS is flat, so its units are known only by their strips.
3. Internal nets are named from the ports inwards. A schematic net is bound to a drawn net once
   some schematic device admits only one binding of its remaining nets. Nets that can't be told
   apart this way are an error.
4. A parallel set is the devices of one model and length on the same gate, bulk, drain and source
   nets. Its units, ordered by place (lowest, then leftmost), are shared out whole among its
   schematic devices in the schematic's order, so that each device receives exactly its number of
   fingers and its width within 1%. The tail of the OTA (XM0, 12 fingers) thus takes the four
   3-finger units at the row ends. A unit with more fingers than every device of its set, or a
   unit or device left over, is an error, and no netlist is written.
5. m is never used.

Each device line carries:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Field
     - Value
   * - name and nets
     - the schematic's name, and its drain, gate, source and bulk in the schematic's order
   * - w, l, ng
     - the summed finger width, the drawn length and the number of fingers
   * - ad, pd, as, ps
     - the sums over the fingers of the area and perimeter of the terminal on the drain or source
       net, as the .ext file gives them (a diffusion between two fingers is split between them)
   * - pre_layout
     - 0, as in signoff's own extraction

A cap_cmim keeps its top plate first, with its drawn w and l. Every nonzero capacitor of the
extraction follows as a ``Cw`` line between the schematic's net names. Metal that reaches no
device would get 1e15 ohm to ground; neither cell has any. The first line of the file names the
script and its inputs.

Checks
------

tests/test_regroup.py checks the script on small text cases in tests/cases/regroup, and checks
the built netlists of both cells against their schematics. For every parallel set the number of
instances, the summed width and the summed fingers must equal the schematic's, the device names
and order must be the schematic's, and the capacitance kept must equal the capacitance of the raw
extraction. The test fails when build/regrouped is missing.

The fault pair_unit_swapped rebuilds only the GDS (``make layout``), and lvs catches it. The
regrouping of that layout would refuse it, because one side of the pair has seven units and the
other nine. A fault that changes a drawn cell's schematic and layout script together must build
with ``make layout regroup``, so that the simulated netlist follows the layout.

Comparison with one instance a finger
-------------------------------------

The figures below come from the circuits of commit b6c3bd3 (the top subcircuit with the drawn
core first and the first lshift_static), copied before the runs and given to signoff as
``-D circuit=...``, on 2026-12-26. Only ota and cmfb are extracted; every other block is its
schematic netlist. The column "one instance a finger" simulates signoff's own extraction, from a
copy of signoff/anafold.toml without the two ``extracted`` keys. No run had a failed operating
point or a failed measure.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - One instance a finger
     - Regrouped
     - Run
   * - device instances in ota, cmfb
     - 224, 52
     - 37, 23
     - N
   * - wiring capacitance on XP, XN in ota (fF)
     - 38.35, 38.10
     - 38.35, 38.10
     - N
   * - wiring capacitance in ota, cmfb (fF)
     - 1149.0, 159.9
     - 1149.0, 159.9
     - N
   * - dc_gain, worst corner (dB, at least 66)
     - 75.04 (ff_hot)
     - 75.04 (ff_hot)
     - A
   * - settling at ss_cold (ns, at most 200)
     - 116.62
     - 116.59
     - B
   * - noise, worst at 125 C (uVrms, at most 300)
     - 276.86 (ff_hot)
     - 278.34 (ff_hot)
     - C
   * - offset sigma, 40 seeds at tt (mV)
     - 1.195
     - 1.805
     - D
   * - offset mean minus and plus 3 sigma (mV, within 8)
     - -3.38, +3.79
     - -5.44, +5.39
     - D
   * - offset runs converged
     - 40 of 40
     - 40 of 40
     - D
   * - CPU time of one offset run at tt (s)
     - 52.9
     - 38.7
     - E

The runs, each given once with the configuration (signoff/anafold.toml or its copy) as CONFIG:

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - CPU time of the command, one instance a finger and regrouped
   * - N
     - ``signoff extract signoff/core.toml ota cmfb`` and ``make regroup``, the device and
       capacitor lines of the netlists counted and summed
     - 4 and 3 s
   * - A
     - ``signoff sim -D circuit=... CONFIG ota_ac --samples 0 -j 3`` (tt, ss_cold, ss_hot, ff_hot)
     - 117 and 45 CPU s
   * - B
     - ``signoff sim -D circuit=... CONFIG settle --corner ss_cold --samples 0 -j 3``
     - 97 and 72 CPU s
   * - C
     - ``signoff sim -D circuit=... CONFIG noise --samples 0 -j 3`` (every corner at 125 C)
     - 53 and 25 CPU s
   * - D
     - ``signoff sim -D circuit=... CONFIG offset --corner tt --samples 40 -j 3``
     - 2017 and 1543 CPU s, 41 runs
   * - E
     - ngspice alone on the deck of ``signoff sim -D circuit=... CONFIG offset --corner tt
       --samples 0 -j 1`` (nominal devices)
     - 52.9 and 38.7 CPU s

With the regrouped cells the stage's offset sigma is 50% larger than with one instance a finger,
because the length and width errors are now averaged over the schematic's units only. DC gain
and settling agree within 0.01 dB and 0.03 ns, since the fingers, their diffusion areas on every
signal net and the capacitors are the same in both. Noise rises by 0.5% at ff_hot. A whole-stage
run costs about 27% less CPU time.
