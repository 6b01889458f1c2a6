Layout
======

Every drawn block is a klayout.db script in ``layout/`` that places the kit's PCells and wires them with plain boxes, and ``make layout`` writes its GDS into ``build/gds/``, which is never committed. ``make picture`` draws the pictures on this page from the GDS with ``doc/plot_layout.py``.

Pixel
-----

The pixel is drawn by ``layout/pixel.py`` with klayout.db and the kit's PCells, and ``make layout`` writes ``build/gds/pixel.gds``, which is never committed. The cell is 32.0 um along the column and 34.85 um along the row (1115.2 um2), so that eight pixels abut into a column and their column tracks join.

The pixel script, like the other three layout scripts, takes its drawing primitives from ``layout/primitives.py``: the layer table and rules, snapping, a MOS device and an rppd resistor from the kit's PCells with their pins, a wire, a via, a label and the spacing check. The module places and wires nothing, so each script keeps its own floor plan and routing.

.. image:: pixel_layout.png


The picture is drawn from the GDS by ``doc/plot_layout.py`` (``make picture``), with the column running up the page. Along the right side lie the one-shot resistor and, below it, the reset timeout's resistor, each folded in three stripes. Four pairs of rows follow to the left, each an NMOS row and a PMOS row facing each other across a gap: the one-shot and output stage with the stall gate's pull-downs on the switch and the hold inverter, the reset timeout, the stall gate and the hold and arm latches, the limiter pair with the sense inverter, break-before-make gates and quench, and the timer. The vss and vdd rails between the pairs lie over their substrate and well taps. The timer mirrors sit side by side with dummies at their outer ends. The timer capacitor, an NMOS of two fingers, closes the NMOS mirror's row in place of its second dummy and lies between the mirror and the threshold stage. The PMOS source faces the capacitor's first finger across the gap, so the tcap wire runs only over the second finger to the threshold stage.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Runs
   * - vdd, vss
     - Metal1 rails, strapped on Metal4 near the cell ends
     - along the column, end to end
   * - col, colline
     - Metal3
     - along the column, end to end
   * - sel, sel_n, rowline
     - Metal4
     - along the row, side to side
   * - anode, hbias
     - Metal3
     - inside the cell


The inner nets that the benches probe (sn, hold, qn, sw, tcap) are labelled on Metal3 too, so that they keep their names in an extracted netlist that does not match.

Each device is placed by its instance name from the table of sizes (``DEVICES``) and the floor plan (``PAIRS``), and each net's pins, Metal3 tracks and Metal4 riser are given in one entry of ``NETS``. After a change to ``cells/pixel.sp``, edit those tables, then run ``make layout`` and ``signoff extract signoff/pixel.toml pixel``, which matches the layout in seconds. The script stops, and names the nets, when two wires of different nets come closer than their spacing.

``signoff run signoff/pixel.toml`` checks the pixel alone on the extracted layout at tt, ss_hot and ff_cold. It holds the quench time of an isolated photon on a fixed hold-off current of 2.3 uA (``benches/pixel_quench.sp``) to the 1.5 ns of the specification, and plants a layout fault that LVS must catch.

.. list-table::
   :header-rows: 1

   * - Figure (extracted, ``signoff run signoff/pixel.toml`` in the CI run under Results)
     - Value
   * - DRC
     - no violation
   * - LVS
     - 83 devices and 9 ports match
   * - Area
     - 1115.2 um2
   * - Wiring capacitance
     - 155.7 fF
   * - Wiring on tcap
     - 7.4 fF
   * - Wiring on col, of it to colline
     - 8.9 fF, 4.7 fF
   * - Wiring on anode
     - 4.4 fF
   * - Quench time, pixel alone
     - 0.58 to 0.91 ns (worst at ss_hot)
   * - Planted fault (hold riser left out)
     - caught by LVS


The wiring figures of single nets add every capacitance on the net in the extracted netlist that the run writes (``build/signoff/pixel/netlists/pixel.spice``), to vss and to other nets. The schematic carries no estimated wire loads, since the extraction gives the real ones. The one-shot resistor is drawn as three stripes of 21.51 um with two bends (``b=2``), which the kit's model counts as the same 66 um of body.

Hold-off DAC
------------

The hold-off DAC is drawn by ``layout/holdoff_dac.py`` with the primitives of ``layout/primitives.py``, and ``make layout`` writes ``build/gds/holdoff_dac.gds``. The cell is 71.17 um wide and 80.70 um high (5743.0 um2), within the 6,000 um2 that the DAC is allowed with its degeneration resistors. About two thirds of it is the resistor band in the middle.

.. image:: holdoff_dac_layout.png


From the bottom, the cell holds a vdd rail, mirror rows A2 and A1, the resistor band, mirror rows B1 and B2, a second vdd rail, the output row of cascodes and dumps, the output channel, the five bit switches and the vss rail. The mirror rows and the band lie in one n-well, and a vdd spine at each side joins the two vdd rails.

Mirror rows
~~~~~~~~~~~

The 54 mirror units (0.5 um by 3 um) are single fingers. Every group's sources go to its own resistor, so a diffusion holds the fingers of one group only: a pair sharing its drain, or a single finger. Neighbouring pieces' stripes are 1.69 um apart, on a grid of a quarter finger. Rows B1 and B2 are rows A1 and A2 turned about the centre of the array, so each group's fingers have their centroid at the centre, except for the two odd units: base's unpaired finger in A1 and bit 0's finger in B1. A dummy finger tied to vdd closes each end of each row.

.. list-table::
   :header-rows: 1

   * - Row
     - Pieces, from the left (/1 a single finger)
   * - B2
     - bit4 base ref bit4 bit3 base bit4
   * - B1
     - ref bit2 base bit0/1 bit3 bit1/1 bit4 ref/1
   * - A1
     - ref/1 bit4 bit1/1 bit3 base/1 base bit2 ref
   * - A2
     - bit4 base bit3 bit4 ref base bit4


Each row's gates are joined by a poly bar on the side away from the band, contacted at the row's left end, so that the sources and drains run toward the band. The outer rows are shifted by one grid step against the inner ones and the B rows by 0.42 um against the A rows, so that the Metal2 stubs of all four rows pass each other on their way across the band.

Resistor band
~~~~~~~~~~~~~

Each group's rppd is folded with its segments along the rows, at the kit's 0.5 um width and 0.18 um spacing. Every group but bit 4 is drawn as two equal pieces in series, one on each side of the band's centre, and the upper half of the band is the lower half mirrored, so each resistor's centroid lies on the band's centre line. Bit 4 sits alone in the centre, and a dummy segment tied to vdd closes each end of the band.

.. list-table::
   :header-rows: 1

   * - Group
     - l (um)
     - b
     - Pieces
     - Length in the model (um)
   * - ref
     - 59.705
     - 3
     - 2 + 2 segments
     - 241.00
   * - base
     - 45.80
     - 3
     - 2 + 2
     - 185.38
   * - bit0
     - 59.535
     - 39
     - 20 + 20
     - 2409.75
   * - bit1
     - 59.555
     - 19
     - 10 + 10
     - 1204.91
   * - bit2
     - 59.595
     - 9
     - 5 + 5
     - 602.49
   * - bit3
     - 49.60
     - 5
     - 3 + 3
     - 301.24
   * - bit4
     - 37.115
     - 3
     - 4
     - 150.64


The schematic's resistors carry the same l and b, and each length in the model, (b + 1) l + 0.727 um b, is within 0.006% of the one that the DAC was sized with. The two pieces of a group are joined by a jumper on a Metal2 lane at one side of the band. A piece's heads stand just beyond its salicide block, so the pieces are drawn with their heads on opposite sides at every boundary, and each piece steps toward its neighbour's head until the neighbour's block ends at or before its own. The shorter pieces of base and bit 4 therefore sit 7.0 um and 6.0 um to one side of the centre. The script prints each group's centroid as it runs.

Wiring
~~~~~~

The wiring runs over the band. Each row's stubs rise on Metal2 to Metal3 tracks: the drains and the gate on tracks near the band's edge on the row's side, two tracks apart with a vdd shield beside the gate track, and the sources on one track for each group, which starts at the group's source head. The drains of both edges are joined and taken up to their cascodes on Metal4, as is the gate, which also picks up every row's gate contact.

Each bit's cascode and dump sit side by side in the output row, and the bit's switch stands above the cascode's drain, so obit runs straight up on Metal2 and each bit line stays in its own slice. The output channel holds, from the output row up, the gate, iref, a vdd shield, a vss shield, the bit lines, a vss shield and iout. The n-well runs under the channel as far as the vdd shield. The cascodes' gate contacts stand left of their sources, away from the drains.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Runs
   * - vdd
     - Metal1 rails across the bottom and under the output row, joined by Metal1 spines at both sides
     - across the cell
   * - vss
     - Metal1 rail across the top
     - across the cell
   * - iref, iout
     - Metal3 tracks of the output channel
     - inside the cell
   * - b0 to b4
     - Metal3, each bit's piece of the bit-line track
     - inside the cell


After a change to the mirror groups or the resistors, edit ``GROUPS``, ``ROWS`` and ``RESISTORS``, and give the schematic's resistors the same l and b. The script checks the fingers and segments against the tables and stops if they differ. Then run ``make layout``, which draws the layout, matches it (``signoff extract -D dac_netlist= signoff/holdoff_dac.toml holdoff_dac``, in seconds) and writes the merged extraction (``doc/cpu_pex.rst``). As in the other scripts, the script stops, and names the nets, when two wires of different nets come closer than their spacing.

Sign-off alone
~~~~~~~~~~~~~~

``signoff run signoff/holdoff_dac.toml`` checks the DAC alone on the extracted layout at tt, ss_hot and ff_cold. Its one row holds the smallest current step between adjacent codes to at least half the mean step from code 0 to code 31 (``benches/dac_steps.sp``). The codes come from {vdd} sources through 1 kohm and 5 fF with 100 ps edges, the reference from 1 uA with 1 Gohm and 50 fF, and iout drives a copy of the pixel's hbias diode. As in the model bench, the even codes come first and then the odd codes, 100 ns each, so that bit 0 switches only once.

.. list-table::
   :header-rows: 1

   * - Figure (extracted, ``signoff run signoff/holdoff_dac.toml``)
     - Value
   * - DRC
     - no violation
   * - LVS
     - match; the extracted netlist holds 95 devices (75 PMOS, 5 NMOS, 15 rppd pieces, with the dummies)
   * - Area
     - 5743.0 um2
   * - Wiring capacitance
     - 725.1 fF in all
   * - Smallest step between adjacent codes
     - 0.962 LSB at tt, 0.953 at ss_hot, 0.959 at ff_cold
   * - Planted fault (bit 4 at the width of bit 3, schematic and layout)
     - caught by dac_step_min, -3.70 to -3.61 LSB


In the whole circuit
~~~~~~~~~~~~~~~~~~~~

The models configuration, ``signoff/gannet_quench.toml``, simulates the DAC's merged extraction in every whole-circuit bench. Before that, a copy of the configuration under ``build/`` gave holdoff_dac its layout and ``parasitics = "c"`` beside the schematic. The table compares both at tt with the extracted pixel and the shifters' schematics (``signoff sim CONFIG BENCH --corner tt``, each under ``/usr/bin/time``, on a machine shared with other runs).

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Schematic DAC
     - Drawn DAC, extracted
   * - deadtime, code 0 and code 31
     - 66.773 ns, 22.892 ns
     - 66.750 ns, 22.904 ns
   * - quench, quench time, peak current and reset overlap
     - 0.684 ns, 1.664 mA, 0 ps
     - 0.684 ns, 1.664 mA, 0 ps
   * - supply_step, dead time at code 10 with no step
     - 39.868 ns
     - 39.866 ns
   * - supply_step, after a 100 mV rise and after a 100 mV drop
     - 39.707 ns, 40.259 ns
     - 39.516 ns, 40.527 ns
   * - supply_step, larger shift (row supply_step_shift, at most 2%)
     - 0.98%
     - 1.66% (1.58% at ss_cold)
   * - user CPU time of deadtime, quench and supply_step
     - 48.9 s
     - 71.0 s
   * - model, LSB current and base units
     - 0.10009 uA, 13.006
     - 0.09999 uA, 13.021
   * - model, K and t_fixed
     - 810.07 ns, 4.587 ns
     - 810.84 ns, 4.587 ns
   * - model, transistor dead time at codes 0, 16 and 31
     - 66.774, 32.559, 22.893 ns
     - 66.772, 32.571, 22.906 ns
   * - model, model dead time at codes 0, 16 and 31
     - 66.873, 32.515, 22.995 ns
     - 66.859, 32.527, 23.006 ns
   * - model, worst error of the model (row model_agreement)
     - 0.446%
     - 0.437%
   * - model, DAC current still moving (row dac_settled, at most 0.05 LSB)
     - 0.0006 LSB
     - 0.0044 LSB
   * - model, trim code, trimmed dead time and drift
     - 10, 39.799 ns, 0.50%
     - 10, 39.809 ns, 0.48%
   * - user CPU time of the model bench
     - 42.7 s
     - 58.3 s


With the drawn DAC both of the project's own DAC rows are met at tt. The extra 0.68% of supply-step shift over the schematic comes partly from wiring: in copies of the extraction without them (``extracted`` key, outside CI), leaving out the 3.0 fF between the gate and the substrate gives 1.57%, and leaving out the 5.9 fF between iout or obit and the nets that follow vdd gives 1.48%. All of the gate's wiring lies over the n-well, so that capacitance most likely stands for fringe fields that end on the well, and the first part is pessimistic. Apart from supply_step at ss_cold, the other corners and the mismatch samples were not run with the drawn DAC.

Level shifters
--------------

The two level shifters are drawn by ``layout/level_up.py`` and ``layout/level_down.py`` in the same way as the pixel and with the same primitives, and ``make layout`` writes ``build/gds/level_up.gds`` and ``build/gds/level_down.gds``. level_up is 10.09 um wide and 9.24 um high (93.2 um2), and level_down is 8.17 um by 7.24 um (59.2 um2).

.. image:: level_up_layout.png

.. image:: level_down_layout.png


Each cell has an NMOS row on a vss rail along the bottom and a PMOS row under the top rail, facing each other across a gap in which the signal nets run on Metal3 tracks. Along the rows, each cell is split into a thin-oxide part and a thick-oxide part, and ThickGateOx covers the thick-oxide part from the bottom of the cell to the top and nothing else. The sg13_lv devices keep at least 0.27 um from its edge (TGO.b), and the sg13_hv devices lie inside it by at least the margins that their PCells draw (0.27 um for the NMOS, 0.62 um for the PMOS). The substrate tap under the vss rail is split at the oxide edge and ends 0.4 um from it on each side, because a tap across the edge breaks TGO.a. The thin-oxide gates are contacted over their source stripe, so that the contact keeps a wire pitch from the drain.

In level_up, the input inverter is on the left and the pull-downs, the latch and the output buffer are on the right, with each pull-down drawn as two fingers of 2 um. Its two PMOS groups sit in wells of different nets, the vddl well on the left and the vdd well on the right, each under its own rail with its own tap, and the wells are 1.8 um apart (NW.b1). The vddl well is too narrow for the DRC deck to generate an n-buried layer under it, and its tap ends 0.7 um from the side that faces the vdd well, so that the tap's own buried layer keeps 2.2 um from the vdd well (NBL.d) and 3.2 um from the buried layer generated under it (NBL.c). These spacings set the cell's width.

In level_down, the bus inverter and the keeper are on the left and the logic driver is on the right. Both PMOS devices are on vddl, so one well runs under the whole vddl rail across the oxide edge, with its tap in the thick-oxide part. The keeper is drawn with its drain stripe first, so that its drain (a) lies next to the bus inverter.

.. list-table::
   :header-rows: 1

   * - Port
     - level_up
     - level_down
   * - a
     - Metal3 track in the gap, left part
     - Metal3 track in the gap, left part
   * - y
     - Metal3 track in the gap, right part
     - Metal3 track in the gap, right part
   * - vss
     - Metal1 rail along the bottom, end to end
     - Metal1 rail along the bottom, end to end
   * - vddl
     - Metal1 rail over the left well
     - Metal1 rail along the top, end to end
   * - vdd
     - Metal1 rail over the right well
     - no port


After a change to ``cells/level_up.sp`` or ``cells/level_down.sp``, edit the script's tables of sizes (``DEVICES``), zones (``ZONES``) and nets (``NETS``), then run ``make layout`` and ``signoff extract signoff/shifters.toml``, which matches both layouts in seconds. As in the other scripts, a net's ``at`` is its Metal3 track in steps of 0.5 um from the middle of the gap. A net whose stubs start in the NMOS row must run on a lower track than a net whose stubs start in the PMOS row within a wire pitch of them, or the script stops on its spacing check.

``signoff run signoff/shifters.toml`` checks both cells alone on the extracted layouts at tt, ss_hot and ff_cold (``benches/shifter_delay.sp``). level_up is driven from a vddl source through 1 kohm with 100 ps edges into the b4 input of the drawn DAC itself, on its 1 uA reference and the pixel's hbias diode, with 5 fF for the wire between the two cells. The shifters switch at 1 us, once the DAC's reference has settled. level_down receives a 3 ns event from a pixel's output inverter, fed through 1 kohm, through the pixel's transmission gate onto a bus of 70 fF, and drives a logic inverter and 10 fF. Each row holds the slower of the two edges to 2.5 ns, which is about 50% above the schematic's figure at ss_hot, its slowest corner.

.. list-table::
   :header-rows: 1

   * - Figure (extracted, ``signoff run signoff/shifters.toml``)
     - level_up
     - level_down
   * - DRC
     - no violation
     - no violation
   * - LVS
     - 8 devices and 5 ports match
     - 5 devices and 5 ports match
   * - Area
     - 93.2 um2
     - 59.2 um2
   * - Wiring capacitance
     - 9.0 fF in all, 3.5 fF of it on n1
     - 4.8 fF in all


.. list-table::
   :header-rows: 1

   * - Delay in ns (extracted, CI run given in the README)
     - tt
     - ss_hot
     - ff_cold
   * - level_up, rising
     - 0.22
     - 0.40
     - 0.15
   * - level_up, falling (row level_up_delay)
     - 1.06
     - 1.65
     - 0.73
   * - level_down, rising
     - 0.30
     - 0.49
     - 0.19
   * - level_down, falling (row level_down_delay)
     - 1.02
     - 1.60
     - 0.68


Both falling edges are slow by design: level_up's n1 rises only through the weak latch PMOS (0.3 um by 1 um), and level_down's input PMOS has only vddl of gate drive. With the drawn wiring, 3.5 fF of it on n1, level_up's falling edge was 8 to 10% slower than on the schematic when the bench last compared the two (``signoff sim signoff/shifters.toml shifter_delay --corner tt,ss_hot,ff_cold --schematic``, with the earlier DAC's bit 4 as the load).

The models configuration, ``signoff/gannet_quench.toml``, simulates both shifters extracted. Before that, a copy that gave both shifters their layouts and ``parasitics = "c"`` gave the same figures at tt as their schematics (``signoff sim CONFIG deadtime quench column supply --corner tt``, one simulation at a time, on the commit that drew the shifters, with the DAC's schematic still holding its resistors):

.. list-table::
   :header-rows: 1

   * - Bench at tt, extracted pixel, schematic DAC
     - Schematic shifters
     - Drawn shifters, extracted
   * - deadtime, code 0 and code 31
     - 66.754 ns, 22.882 ns
     - 66.754 ns, 22.882 ns
   * - quench, quench time and peak current
     - 0.684 ns, 1.664 mA
     - 0.684 ns, 1.664 mA
   * - column, delay spread over 5 samples
     - 6.4 to 14.9 ps
     - 5.8 to 15.0 ps
   * - column, fastest delay
     - 1.321 to 1.325 ns
     - 1.325 to 1.331 ns
   * - column, narrowest event
     - 5.119 to 5.214 ns
     - 5.089 to 5.179 ns
   * - supply, current at 20 Mcounts/s
     - 69.77 uA
     - 69.78 uA
   * - CPU time of the four benches
     - 503.5 s
     - 527.6 s


The code reaches the DAC before each measurement, so the drawn level_up cannot move the dead times, and the quench bench measures at the anode, ahead of level_down. The column's event is about 30 ps narrower and 5 ps later through the drawn level_down, and the run takes 4.8% more CPU time, nearly all of it in the column bench (431 s against 454 s).


