gannet-quench datasheet
=======================

gannet-quench is an active quench and reset front end for a P+/N-well SPAD,
delivered as a hard macro on IHP SG13G2 for the photon-counting tile of a
time-of-flight PET detector. Each pixel senses the avalanche on the SPAD's
anode, quenches it within about a nanosecond, holds the SPAD off for a dead
time that you trim in production to 40 ns, and then resets it. Every
avalanche puts one event pulse of 4.6 to 6.4 ns on the column bus, which eight
pixels share and a level shifter at its foot carries to the 1.2 V logic. The
trim logic searches the code of the pixel's hold-off current DAC under
saturating light, so that the pixel recovers inside one 50 ns period of the
tile's 20 MHz laser calibration.

Block diagram
-------------

::

                 12.5 V SPAD bias (ramped after VDD)
                       |
                     SPAD
                       | anode
   +-------------------+-------------------------------- pixel ------------+
   | switch + rppd limiter (also the reset)   sense inverter (1.1 to 1.2 V) |
   | hold latch -> break-before-make -> quench pull-up       arm latch      |
   | hold-off timer: hbias mirror -> PMOS source -> MOS capacitor -> trip   |
   | reset timeout (0.35 to 0.55 ns) -> stall gate                          |
   | one-shot -> output inverter -> transmission gate -> col                |
   |                            -> rowline, colline pull-downs              |
   +-----^--------------------------------------------------|--------------+
         | hbias (1.3 to 4.4 uA)                             | col, 8 pixels
   holdoff_dac <- iref 1 uA                          level_down (3.3 to 1.2 V)
         ^ b4..b0 (3.3 V)                                    | event
   level_up x5 (1.2 to 3.3 V)                                v
         ^ code[4:0] <------------- trim_search (1.2 V, 25 MHz clk)
                                     <- start, count_en, host_we, host_code

Operation
---------

While the pixel is armed, the SPAD sits 2.5 V above its 10 V breakdown and
the limiter pair (an NMOS switch in series with an rppd resistor) holds the
anode low. A photon starts an avalanche that lifts the anode. Once the anode
passes the sense inverter's trip, the hold latch sets, the switch opens and
the quench PMOS pulls the anode to VDD, which takes the excess bias below
zero. The hold latch also fires the one-shot, whose pulse the pixel puts on
``col`` through its transmission gate while ``sel`` is high, and on the
open-drain ``rowline`` and ``colline``.

The hold-off timer then charges an NMOS capacitor from 0 V with a copy of
the DAC current ``hbias``. When the capacitor reaches the threshold stage,
the quench is released, and only after the quench gate is back at VDD does
the switch close, so quench and reset never conduct together. The switch
pulls the anode down through the limiter until the anode is below the trip,
when the arm latch ends the reset and empties the timer capacitor.

A photon can fire the SPAD while the reset is still pulling the anode down,
since the SPAD fires at any positive excess bias. Its avalanche then holds
the anode near 2 V against the limiter pair, above the trip, so the arm
latch cannot set. A reset timeout, an RC on the kit's rppd that starts when
the switch closes, runs out 0.35 to 0.55 ns later, by which time a normal
reset has the anode below 1 V. An anode still above the 1.3 to 1.6 V trip of
the stall gate then opens the switch and turns the quench on at once, and
sets the arm latch, so that the hold latch and the one-shot follow. Such an
avalanche is quenched within about 1.2 ns of its onset and gives one event.

The dead time runs from avalanche onset until the excess bias is back at
2.25 V. It follows

   dead time = t_fixed + K / (n_base + code)

where the timer's charge over the DAC's unit current gives K, the DAC's base
current in units gives n_base (13 by design), and the quench, sense and reset
delays give t_fixed. Under saturating light the SPAD fires again as soon as
the reset has brought its excess bias above zero, and the stall gate
quenches it, so the saturating period differs from the dead time by the
stall gate's wait less the end of the reset (see Saturating period and dead
time).

Pins
----

Pixel (one of eight on a column):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - anode
     - inout
     - 0 to VDD
     - SPAD anode
   * - hbias
     - input
     - about 1 V, 1.3 to 4.4 uA in
     - hold-off current from holdoff_dac
   * - sel, sel_n
     - input
     - 3.3 V
     - row select of the transmission gate onto col
   * - col
     - output
     - 3.3 V
     - column bus, shared by eight pixels
   * - rowline, colline
     - output
     - open drain
     - statistics lines, pulled up outside, low during the event pulse
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

holdoff_dac (one for each pixel): ``iref`` (1 uA sunk from the pin),
``b0`` to ``b4`` (3.3 V, ``b4`` the MSB), ``iout`` (to the pixel's
``hbias``), ``vdd``, ``vss``. level_up (five, one for each bit): ``a``
(1.2 V), ``y`` (3.3 V), ``vddl``, ``vdd``, ``vss``. level_down (one at the
foot of the column): ``a`` (the column bus), ``y`` (``event``, 1.2 V),
``vddl``, ``vss``.

trim_search (1.2 V logic, synchronous to ``clk`` except where noted):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Use
   * - clk
     - input
     - 1
     - 25 MHz reference clock
   * - rst_n
     - input
     - 1
     - reset, active low, asserted at any time and released on the clock
   * - start
     - input
     - 1
     - a rising edge starts the search in every state, also during a search or in count mode (asynchronous, synchronised inside)
   * - event
     - input
     - 1
     - event pulses from level_down, which clock the 9-bit Gray counter
   * - count_en
     - input
     - 1
     - count mode: events are counted while it is high (asynchronous, synchronised inside)
   * - host_we
     - input
     - 1
     - high on a clock edge puts ``host_code`` in force, lowers ``done`` and ends a search
   * - host_code
     - input
     - 5
     - code for the host write
   * - code
     - output
     - 5
     - code in force, to the level_up shifters and read back by the host
   * - done
     - output
     - 1
     - high once a search has ended, low from a start or a host write
   * - count
     - output
     - 9
     - events in the last window or count-mode gate, saturating at 511

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDL
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - SPAD bias
     - 12.5 V, 2.5 V above a breakdown of 10 V
   * - Reference current ``iref``
     - 1 uA
   * - Reference clock ``clk``
     - 25 MHz
   * - Event rate
     - up to one event each dead time, at least 20 ns apart

Power up in the order VDD, VDDL, then the reference current and the SPAD
bias, and remove the SPAD bias first. Hold ``rst_n`` low until VDDL and the
clock are up. The macro keeps no code through a reset or a power cycle, so
write the production code with ``host_we`` after each power-up.

Production trim
---------------

The search runs on each pixel under saturating light at 27 C and 3.3 V. Light
is saturating when the SPAD fires again as soon as the reset has brought its
excess bias above zero, early in the reset, so that every period holds the
stall gate's wait. With a detected photon rate R, the first photon comes on
average 1/R after the excess bias is back above zero. A photon that comes
before the reset timeout runs out, 0.2 to 0.4 ns later, meets the stall gate
and leaves the period as it is. A later one adds about its delay to the
period, and the search then lands short by about 1/R (1 ns, or 2.5%, at
10^9 per second). A detected rate of 10^10 per second or more keeps 1/R
inside the timeout. These figures follow from the timing under Operation,
and no bench simulates light below saturation.

The window is 128 cycles of the 25 MHz clock (5.12 us), which holds 128
events at a period of 40 ns. Each of six windows is preceded by 8 cycles in
which the new code settles and followed by 3 cycles in which the count is
read, 139 cycles in all. The first five windows make a binary search from
code 16, which keeps each trial bit while the window holds fewer than 128
events. The sixth compares the last code c with c + 1 and keeps the one whose
count is nearer 128, the lower on a tie.

To trim a pixel:

1. Power up as under Operating range, release ``rst_n``, and select the
   pixel onto its column with ``sel``.
2. Illuminate the pixel to saturation.
3. Raise ``start`` for at least two clock cycles. ``done`` falls.
4. Wait for ``done``, which rises 834 cycles after the synchronised start
   edge, about 33.5 us after ``start``.
5. Read ``code`` and ``count``. ``count`` holds the sixth window's count,
   taken at one of the two codes that it compared.
6. Remove the light, and store the code in the test record.
7. At every later power-up, write the stored code: ``host_code`` with
   ``host_we`` high for one clock cycle. The code is in force from that clock
   edge.

A host write during a search ends the search and leaves ``done`` low. A
``start`` begins a search from code 16 in every state, also during a search
or in count mode, and it wins over a host write on the same clock edge, so a
search always follows a start. Count mode
(``count_en`` high) counts events for as many clock cycles as ``count_en``
was seen high, and leaves the code as it is, so you can check a trimmed
pixel by counting a known number of laser pulses.

Dead time against code
----------------------

.. image:: datasheet_deadtime.png

The lines are the model at each corner, with its parameters from that
corner's block simulations, and the circles are the whole pixel, DAC and
level_up shifters on transistors at codes 0, 16 and 31 (model bench, CI run
under Characteristics, every block extracted). The model bench writes each
corner's parameters into ``model_parameters.txt`` and its curve into
``model_curve.csv`` in the run folder.

Saturating period and dead time
-------------------------------

The search measures the saturating period, which differs from the dead time
of an isolated photon. A real SPAD fires at any positive excess bias, so
under light that stays on it fires again early in the reset, and the stall
gate quenches it once the reset timeout has run. The period is then longer
than the dead time by the stall gate's wait less the end of the reset, and
the trimmed dead time lies that much below 40 ns. The table compares the
isolated dead time at code 10 (quench bench) with the period under light
that stays on for a SPAD that fires at any sustainable excess
(``reset_photon`` bench), and gives the trim bench's figure for the bench
SPAD that fires only at 2.25 V of excess and so only once the pixel is
armed. Every block is extracted, and there is no mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Dead time at code 10
     - 40.06 ns
     - 40.48 ns
     - 38.63 ns
     - 39.45 ns
   * - Period, SPAD firing at any excess
     - 40.73 ns
     - 41.63 ns
     - 39.29 ns
     - 39.89 ns
   * - Difference
     - 0.67 ns
     - 1.15 ns
     - 0.66 ns
     - 0.44 ns
   * - Period less dead time, SPAD firing at 2.25 V (trim bench, at its code)
     - 0.38 ns
     - 0.87 ns
     - 0.39 ns
     - 0.05 ns

The dead times and the first three periods come from the CI run under
Characteristics. The period at ff_cold comes from ``signoff sim
signoff/pixel_cases.toml reset_photon --corner tt,ff_cold`` on the commit
after it, whose bench also takes the period when an onset falls below 2 V;
its tt figures are those of the CI run. At tt, the search under light that
stays on (``calibrate_any``) picks codes 10 to 12 over eight mismatch
samples, with periods 0.69 to 0.73 ns longer than their dead times of
38.78 to 39.90 ns. The trim bench settles at code 10 at tt, with a
saturating period of 40.42 ns and a dead time of 40.04 ns.

Supply and temperature
----------------------

In the ``supply_step`` bench, a 100 mV fall of VDD with a 1 ns edge, 20 ns
into a hold-off ramp that starts 150 ns after a 100 mV rise has ended, moves
the dead time by 6.7 ps/mV at tt and 6.2 ps/mV at ss_cold (every block
extracted), 1.68% and 1.61% of the dead time. Part of that shift comes
through the DAC, which is still settling from the earlier edge. To hold the
dead time within 1%, keep the supply's noise to about 60 mV over the
hold-off and the time before it.

The trimmed drift row takes the code that the model's search picks at 27 C
and 3.3 V with each corner's process, and gives its dead time at the
corner's own temperature and supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Code picked at 27 C, 3.3 V
     - 10
     - 11
     - 11
     - 10
   * - Its dead time at the corner (model)
     - 40.01 ns
     - 38.99 ns
     - 37.18 ns
     - 39.39 ns
   * - Drift from 40 ns
     - 0.02%
     - 2.53%
     - 7.06%
     - 1.52%

Characteristics
---------------

Every figure comes from one run of ``.ci/run`` in a clean clone of commit
555d7b0 (``signoff run`` of ``signoff/gannet_quench.toml``, and of
``signoff/pixel_cases.toml`` for the last two rows, bench in the last
column). Extracted means the drawn pixel, hold-off DAC and level shifters
with their extracted wiring capacitance, the DAC with each group's fingers
merged into one device. Typical is tt, and the corners are tt, ss at 3.0 V and 85 C
(ss_hot), ss at 3.0 V and -20 C (ss_cold), and ff at 3.6 V and -20 C
(ff_cold).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (corner)
     - View
     - Bench
   * - quench_time
     - at most 1.5 ns
     - 0.717 ns
     - 0.911 ns (ss_hot)
     - extracted
     - quench
   * - peak_current
     - at most 3.5 mA
     - 1.696 mA
     - 1.730 mA (ff_cold)
     - extracted
     - quench
   * - range_long (code 0)
     - at least 60 ns
     - 67.02 ns
     - 64.33 ns (ss_cold)
     - extracted
     - deadtime
   * - range_short (code 31)
     - at most 25 ns
     - 23.06 ns
     - 23.89 ns (ss_hot)
     - extracted
     - deadtime
   * - trimmed_deadtime
     - 37.6 to 42.4 ns
     - 39.00 to 40.35 ns, 8 mismatch samples
     - 39.00 ns (tt)
     - extracted
     - calibrate
   * - delay_spread
     - at most 100 ps
     - 8.8 to 19.0 ps, 5 samples
     - 27.2 ps (ss_hot)
     - extracted
     - column
   * - supply_current
     - at most 100 uA
     - 70.4 uA
     - 70.4 uA (tt only)
     - extracted
     - supply
   * - model_agreement
     - at most 5%
     - 0.43%
     - 0.46% (ff_cold)
     - model against extracted
     - model
   * - function_typical, function_corners
     - 0 counts
     - 0
     - 0 (every corner)
     - extracted
     - trim
   * - logic_bench
     - 0 failures
     - 0
     - 0
     - model and RTL
     - logic
   * - logic_reset
     - 0 unknown outputs
     - 0
     - 0
     - RTL
     - logic
   * - flow_setup_slow, flow_hold_slow
     - at least 0 ns
     - 16.76 ns, 0.290 ns
     - same
     - routed logic
     - flow
   * - flow_setup_fast, flow_hold_fast
     - at least 0 ns
     - 18.65 ns, 0.123 ns
     - same
     - routed logic
     - flow
   * - flow_violations
     - 0
     - 0
     - 0
     - routed logic
     - flow
   * - trimmed_drift (stretch)
     - at most 10%
     - 0.02%
     - 7.06% (ss_cold)
     - model
     - model
   * - delay_spread_stretch (stretch)
     - at most 60 ps
     - 19.0 ps
     - 27.2 ps (ss_hot)
     - extracted
     - column
   * - reset_photon_quench (project's own)
     - at most 1.5 ns
     - 0.883 ns
     - 1.166 ns (ss_hot)
     - extracted
     - reset_photon
   * - trimmed_deadtime_any (project's own)
     - 37.6 to 42.4 ns
     - 38.78 to 39.90 ns, 8 mismatch samples
     - 38.78 ns (tt)
     - extracted
     - calibrate_any

Quench
------

.. image:: datasheet_quench.png

An isolated photon at tt (quench bench, every block extracted). The avalanche
current peaks near 1.7 mA as the anode rises, the sense inverter fires the
quench, and the excess bias is below zero 0.72 ns after onset.

Spread over the eight positions
-------------------------------

.. image:: datasheet_spread.png

The photon-to-event delay of each of the eight pixels of a column, from the
run's mean, for five mismatch samples at each corner (column bench, eight
extracted pixels on their shared bus, each on its own extracted DAC).

Layout
------

.. image:: pixel_layout.png

The pixel is 32.0 um along the column and 34.85 um along the row
(1115.2 um2), and eight pixels abut into a column. Its DRC is clean and its
LVS matches (``signoff run signoff/pixel.toml``).

.. image:: holdoff_dac_layout.png

The hold-off DAC is 71.17 um wide and 80.70 um high (5743.0 um2), about
5.1 times the pixel's area, two thirds of it the band of degeneration
resistors. Its DRC is clean, its LVS matches, and its smallest step between
adjacent codes is 0.95 to 0.96 of the mean step over the corners, extracted
(``signoff run signoff/holdoff_dac.toml``).

The curves are drawn by ``doc/plot_datasheet.py`` from the run folders of a
whole ``signoff run`` (``make plots``), and the layout by
``doc/plot_layout.py`` (``make picture``).
