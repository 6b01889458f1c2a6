Merged extraction of the hold-off DAC
=====================================

The hold-off DAC is drawn with one 0.5 um by 3 um finger for each mirror
unit, 54 in all (reference 10, base 13, bits 0 to 4 with 1, 2, 4, 8 and
16). Magic extracts each finger as its own device, so the DAC's extraction
has about three times the MOS devices of its schematic, which writes each
group as one device with ``ng`` equal to its units. Simulation time goes with
time points times devices, and the extracted DAC made the whole-circuit
benches 1.2 to 1.7 times slower than its schematic.

``make layout`` therefore writes a second netlist of the drawn DAC,
``build/pex/holdoff_dac.spice``, in which the parallel fingers of each group
are one device. ``signoff/holdoff_dac.toml`` names it in its ``extracted``
key, so the DAC's own checks and its row dac_step_min run on it, and signoff
matches it against the schematic like Magic's netlist.

How the merge works
-------------------

``layout/merge_fingers.py`` reads signoff's flat extraction of the block
(``build/extracted/holdoff_dac.spice``). MOS fingers are one group when they
have the same model, gate, bulk, length and finger width, and the same pair
of source and drain nets in either order. Each group of two or more becomes
one device:

* named and oriented as the group's first finger, in that finger's place,
* with ``w`` the sum of the finger widths and ``ng`` the number of fingers,
* with the junction areas and perimeters added net by net, so that a finger
  drawn the other way round adds its ``as`` to the drain's ``ad``.

Every other line is kept as Magic wrote it: every capacitor, resistor body,
floating-net resistor and lone device, with its nets, the net names and the
port order. The script prints each group that it merged and the counts. It
stops with an error, and writes nothing, on a line that it cannot read (for
example a MOS with three nodes or a value that is no number), on a netlist
without exactly one subcircuit, and on a missing file. Its test is
``tests/test_merge_fingers.py`` (``make test-scripts``).

To build and check it after a change to the DAC, run::

   make layout
   signoff run signoff/holdoff_dac.toml

``make layout`` runs ``signoff extract -D dac_netlist=
signoff/holdoff_dac.toml holdoff_dac`` and then the merge. The empty
``dac_netlist`` takes the ``extracted`` key away for that one command,
because with the key in force ``signoff extract`` writes the project's own
netlist back in place of Magic's (see Design failures, "Merged DAC
extraction: signoff extract returns the project's netlist"). Every planted
fault with ``build = "make layout"`` rebuilds the merged netlist from its own
patched copy.

.. list-table:: Merged netlist of each drawing (``make layout``, then ``signoff run signoff/holdoff_dac.toml --only drawn,spec``, extracted)
   :header-rows: 1

   * - Figure
     - Drawing without resistors (0e38475)
     - Drawing with rppd degeneration (79914ad)
   * - MOS devices, Magic's netlist
     - 87 (54 units, 6 dummies, 27 others)
     - 80 (54 units, 8 dummies, 18 others)
   * - MOS devices, merged netlist
     - 30
     - 25
   * - Other elements, kept
     - 162 capacitors
     - 520 capacitors, 15 rppd, 15 floating-net resistors
   * - LVS of the merged netlist
     - 29 devices and 9 ports match
     - 31 devices and 9 ports match
   * - Wiring capacitance (pex)
     - 433.5 fF, as Magic's
     - 725.1 fF, as Magic's
   * - dac_step_min, Magic's netlist (tt, ss_hot, ff_cold)
     - 0.6481, 0.6768, 0.6390 LSB
     - 0.9620, 0.9533, 0.9587 LSB
   * - dac_step_min, merged netlist (tt, ss_hot, ff_cold)
     - 0.6431, 0.6767, 0.6378 LSB
     - 0.9621, 0.9531, 0.9588 LSB

The dac_step_min figures come from ``signoff sim signoff/holdoff_dac.toml
dac_steps --corner tt,ss_hot,ff_cold``, with ``-D dac_netlist=`` for Magic's
netlist, on the extracted layouts. On the older drawing the two netlists
differ by 0.005 LSB at tt, where iout differs by 0.5 nA in 4.43 uA, about the
simulator's relative tolerance (see Design failures, "Merged DAC
extraction: no tighter tolerance for the step comparison").

A merged group draws one mismatch sample for its whole area, as the
schematic's device does, where Magic's fingers draw one each. The kit scales
its threshold and mobility mismatch with the whole area, so this changes
only its width term (3 nm a device), which for a unit is under a fifth of
the threshold term. By the kit's mismatch parameters, the merged bit 4 draws
a spread at most about 1.5% smaller than its 16 separate fingers.

CPU time and figures
--------------------

Each run below is ``signoff sim CONFIG BENCH --corner tt`` under
``/usr/bin/time``, where CONFIG is a copy of ``signoff/gannet_quench.toml``
in ``build/cpu/`` with the pixel, both level shifters and the DAC drawn and
``parasitics = "c"``:

* ``dac_schematic.toml``: the DAC as its schematic,
* ``dac_extracted.toml``: the DAC with ``layout = "build/gds/holdoff_dac.gds"``,
  simulated as Magic's netlist,
* ``dac_merged.toml``: the same with ``extracted =
  "build/pex/holdoff_dac.spice"``.

The column bench ran with ``--samples 0``, so without mismatch, and all other
benches have none. The CPU time is user plus system time, the mean of two
runs on a machine shared with other jobs (the two runs differ by up to 20%
on the short benches). It includes about 2 s a run for the extraction and
matching that ``signoff sim`` does first. The time points are the sum of
ngspice's data rows over the bench's decks, and differ by under 0.1%
between the three views. Neither the other corners, the mismatch samples,
the supply, calibrate and trim benches nor the whole CI run were run for
this page.

.. list-table:: Drawing without resistors (schematic and layout script of 0e38475), tt, CPU seconds and ms a time point
   :header-rows: 1

   * - Bench
     - Time points
     - Schematic DAC
     - Magic's extraction
     - Merged extraction
   * - deadtime
     - 7,004
     - 18.1 s, 2.59 ms
     - 21.5 s, 3.08 ms
     - 17.4 s, 2.49 ms
   * - quench
     - 8,896
     - 20.7 s, 2.33 ms
     - 28.4 s, 3.19 ms
     - 20.3 s, 2.28 ms
   * - supply_step
     - 7,613
     - 18.1 s, 2.37 ms
     - 28.2 s, 3.71 ms
     - 19.8 s, 2.60 ms
   * - column (eight DACs)
     - 8,169
     - 155.1 s, 19.0 ms
     - 228.9 s, 28.0 ms
     - 152.3 s, 18.6 ms
   * - model
     - 29,691
     - 48.8 s, 1.65 ms
     - 60.0 s, 2.02 ms
     - 48.8 s, 1.64 ms
   * - all five
     -
     - 260.8 s
     - 367.1 s
     - 258.6 s

.. list-table:: Drawing with rppd degeneration (schematic, layout script and primitives of 79914ad), tt, CPU seconds and ms a time point
   :header-rows: 1

   * - Bench
     - Time points
     - Schematic DAC
     - Magic's extraction
     - Merged extraction
   * - deadtime
     - 7,002
     - 16.9 s, 2.41 ms
     - 22.2 s, 3.17 ms
     - 17.9 s, 2.55 ms
   * - quench
     - 8,895
     - 18.6 s, 2.09 ms
     - 26.8 s, 3.02 ms
     - 20.2 s, 2.28 ms
   * - supply_step
     - 7,614
     - 17.1 s, 2.24 ms
     - 23.6 s, 3.10 ms
     - 20.0 s, 2.63 ms
   * - column (eight DACs)
     - 8,167
     - 146.1 s, 17.9 ms
     - 241.8 s, 29.6 ms
     - 162.6 s, 19.9 ms
   * - model
     - 29,608
     - 51.7 s, 1.75 ms
     - 65.4 s, 2.21 ms
     - 50.1 s, 1.69 ms
   * - all five
     -
     - 250.4 s
     - 379.9 s
     - 270.8 s

On the drawing without resistors the merged DAC costs what its schematic
costs. On the drawing with resistors it costs up to 17% more than the
schematic (11% in the column), because its 520 capacitors and the split
resistor bodies stay, against 27 to 65% more for Magic's netlist. In the column bench the merge
saves 79 s of 242 s at tt. At that rate the column's 20 runs in CI (five
samples at each of four corners) would take about 26 CPU-minutes less. This
is an estimate from one corner without mismatch, not a measured CI run.

The figures of both extracted views agree within 9 ps on every dead time
and within 0.02% on every current. The tables give the figures as each
bench printed them (tt, no mismatch, extracted pixel and shifters).

.. list-table:: Figures at tt, drawing without resistors (0e38475)
   :header-rows: 1

   * - Figure
     - Schematic DAC
     - Magic's extraction
     - Merged extraction
   * - deadtime, code 0 and code 31
     - 66.733, 22.857 ns
     - 66.725, 22.835 ns
     - 66.734, 22.838 ns
   * - quench, quench time, peak current, overlap
     - 0.684 ns, 1.6637 mA, 0 ps
     - 0.684 ns, 1.6637 mA, 0 ps
     - 0.684 ns, 1.6637 mA, 0 ps
   * - quench, timeout, longest reset, shortest saturating period
     - 3.2895, 1.1945, 39.859 ns
     - 3.2900, 1.1948, 39.839 ns
     - 3.2891, 1.1943, 39.839 ns
   * - supply_step, no step, after a rise, after a drop
     - 39.829, 39.545, 40.226 ns
     - 39.821, 39.062, 40.883 ns
     - 39.827, 39.064, 40.890 ns
   * - supply_step, shift (row supply_step_shift, at most 2%)
     - 0.997%
     - 2.667%
     - 2.669%
   * - column, fastest delay, spread, narrowest event
     - 1.3372 ns, 0.116 ps, 5.2285 ns
     - 1.3372 ns, 0.103 ps, 5.2259 ns
     - 1.3372 ns, 0.103 ps, 5.2280 ns
   * - model, LSB current, base units, K
     - 0.10006 uA, 13.008, 810.68 ns
     - 0.10059 uA, 12.956, 806.42 ns
     - 0.10057 uA, 12.956, 806.53 ns
   * - model, transistor dead time at codes 0, 16, 31
     - 66.734, 32.515, 22.857 ns
     - 66.732, 32.494, 22.827 ns
     - 66.738, 32.497, 22.828 ns
   * - model, error (row model_agreement), DAC settling (row dac_settled)
     - 0.4813%, 0.0072 LSB
     - 0.3016%, 0.0557 LSB
     - 0.3016%, 0.0557 LSB
   * - model, trimmed dead time at code 10, drift
     - 39.781 ns, 0.5475%
     - 39.675 ns, 0.8125%
     - 39.680 ns, 0.8000%

.. list-table:: Figures at tt, drawing with rppd degeneration (79914ad)
   :header-rows: 1

   * - Figure
     - Schematic DAC
     - Magic's extraction
     - Merged extraction
   * - deadtime, code 0 and code 31
     - 66.763, 22.863 ns
     - 66.738, 22.874 ns
     - 66.745, 22.876 ns
   * - quench, quench time, peak current, overlap
     - 0.684 ns, 1.6637 mA, 0 ps
     - 0.684 ns, 1.6637 mA, 0 ps
     - 0.684 ns, 1.6637 mA, 0 ps
   * - quench, timeout, longest reset, shortest saturating period
     - 3.2891, 1.1943, 39.855 ns
     - 3.2891, 1.1948, 39.865 ns
     - 3.2899, 1.1948, 39.866 ns
   * - supply_step, no step, after a rise, after a drop
     - 39.839, 39.679, 40.227 ns
     - 39.836, 39.490, 40.494 ns
     - 39.839, 39.489, 40.502 ns
   * - supply_step, shift (row supply_step_shift, at most 2%)
     - 0.974%
     - 1.652%
     - 1.664%
   * - column, fastest delay, spread, narrowest event
     - 1.3372 ns, 0.116 ps, 5.2282 ns
     - 1.3372 ns, 0.120 ps, 5.2285 ns
     - 1.3372 ns, 0.120 ps, 5.2285 ns
   * - model, LSB current, base units, K
     - 0.10009 uA, 13.006, 810.45 ns
     - 0.099994 uA, 13.021, 811.21 ns
     - 0.099984 uA, 13.021, 811.30 ns
   * - model, transistor dead time at codes 0, 16, 31
     - 66.764, 32.526, 22.862 ns
     - 66.761, 32.537, 22.876 ns
     - 66.764, 32.542, 22.878 ns
   * - model, error (row model_agreement), DAC settling (row dac_settled)
     - 0.4374%, 0.0006 LSB
     - 0.4240%, 0.0043 LSB
     - 0.4240%, 0.0043 LSB
   * - model, trimmed dead time at code 10, drift
     - 39.774 ns, 0.5650%
     - 39.784 ns, 0.5400%
     - 39.787 ns, 0.5325%

The largest differences between the two extracted views are 9 ps at code 0
on the older drawing and 8 ps after the supply drop on the newer one. The
supply step's shift differs by 0.012 points (1.652% against 1.664%), which
is that 8 ps in 40.5 ns. The older drawing misses the row dac_settled with
both extracted views, as recorded in Design failures.
