CPU time of the benches
=======================

A whole CI run (``.ci/run``, which runs ``make check`` on every configuration
in ``signoff/``) must stay within 150 CPU-minutes, so that it finishes inside
CI's 120-minute limit on a 2-core machine. Most of that time goes to the
whole-circuit benches of ``signoff/gannet_quench.toml``, which simulate the
pixel with its DAC, level shifters and SPAD model over microseconds. The cost
of one run is the number of accepted time points times the CPU time a point.
The CPU time a point grows with the devices in the circuit and with the Newton
iterations each point needs. A drawn block costs more than its schematic once
it is extracted, because the extraction gives every finger a device of its own
and adds its wiring capacitors.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices, schematic
     - Devices and capacitors, extracted
   * - pixel
     - 75
     - 89 and 386
   * - holdoff_dac (drawing without resistors)
     - 29 (groups as multi-finger devices)
     - 87 and 162
   * - level_up
     - 8
     - 10 and 26
   * - level_down
     - 5
     - 8 and 10

How a CI run is spent
---------------------

The locked rows fix how often each bench runs: a row with mismatch runs every
sample, and each planted fault reruns its row at every corner. The table gives
the benches of commit 1643c25, with the 0.25 ns cap on every deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a CI run
     - CPU a run, extracted pixel
     - Share, extracted pixel
     - CPU a run, every block extracted
     - Share, every block extracted
   * - trim
     - 4 corners
     - 935 s
     - 62.3 min
     - 1368 s
     - 91.2 min
   * - column
     - 5 samples at 4 corners
     - 109 s
     - 36.2 min
     - 244 s (eight DACs)
     - 81.4 min
   * - calibrate
     - 8 samples at tt
     - 65 s
     - 8.7 min
     - 97 s
     - 12.9 min
   * - model
     - 4 corners and a fault at 4 corners
     - 52 s at tt
     - 8.6 min
     - 73 s at tt
     - 12.2 min
   * - quench
     - 4 corners and a fault at 4 corners
     - 19.3 s
     - 2.6 min
     - 26.9 s
     - 3.6 min
   * - deadtime
     - 4 corners and a fault at 4 corners
     - 13.9 s
     - 1.9 min
     - 22.2 s
     - 3.0 min
   * - supply
     - tt
     - 47.4 s
     - 0.8 min
     - 57.7 s
     - 1.0 min
   * - supply_step
     - tt and ss_cold
     - 16.1 s
     - 0.5 min
     - 27.9 s
     - 0.9 min
   * - whole-circuit benches
     -
     -
     - 121.6 min
     -
     - 206.1 min
   * - everything else (flow, logic, DRC, LVS, extraction, the other configurations)
     -
     -
     - 30.3 min
     -
     - 30.3 min
   * - CI run
     -
     -
     - 151.9 min
     -
     - 236.4 min

Each figure a run comes from the table below (tt). At the other three corners
the model bench fits its blocks twice, once at the corner and once at the trim
conditions, so its eight runs are counted at 1.25 times the tt run, as in the
CI run of a8e4679 (8.6 CPU-minutes). The rest is the CI run of a8e4679 (152.3
CPU-minutes) less its whole-circuit benches (about 122). With the extracted
pixel alone the sum gives 151.9 CPU-minutes against the 152.3 of that run, so
the per-run figures, taken two simulations at a time, add up to what CI takes.

With every block extracted, eight real DACs in the column and the DAC in its
present drawing, a CI run is projected at about 236 CPU-minutes. The trim bench
and the column take 173 of them. The DAC redrawn with its rppd degeneration
has more devices and will cost more.

Measured cost of each bench
---------------------------

The figures below were taken on commit 1643c25, at tt, one run of each bench
in four views:

- view a: every block as schematic,
- view b: the extracted pixel (the configuration in force),
- view c: the extracted pixel and DAC (``build/gds/holdoff_dac.gds``, drawn without resistors),
- view d: the extracted pixel, DAC and both level shifters.

Each view is a copy of ``signoff/gannet_quench.toml`` in ``build/cpu/`` (not committed) with
the ``[[cell]]`` layout keys of its extracted blocks, and each deck is a copy
that calls ``rusage all`` after every analysis. You run one with::

    /usr/bin/time -f "%U %S %e" signoff sim build/cpu/d.toml deadtime --corner tt -j 1

Points and Newton iterations are ngspice's accepted time points and transient
iterations. CPU is user plus system time of the whole ``signoff sim``, which
includes the extraction of the drawn blocks (2 to 4 s). Two simulations ran at
a time, and the column's two mismatch samples (``--samples 2``) ran side by
side within one command, so a third simulation shared the machine during those
runs. The column and calibrate figures are a run, half of their two samples.
``column8`` is a copy of the column bench with eight DACs on one code (10)
through five level_up shifters, each DAC with its own 1 uA reference through
1 Gohm and 50 fF, and the first photon at 1 us so that the references settle.
The trim and calibrate benches were not run in view c.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - Newton iterations
     - CPU, view a
     - CPU, view b
     - CPU, view c
     - CPU, view d
     - CPU a point, view d
   * - quench
     - 8,947
     - 30,878
     - 17.9 s
     - 19.3 s
     - 26.3 s
     - 26.9 s
     - 3.0 ms
   * - deadtime
     - 7,020
     - 17,515
     - 12.6 s
     - 13.9 s
     - 20.2 s
     - 22.2 s
     - 3.2 ms
   * - supply
     - 13,288
     - 50,160
     - 43.5 s
     - 47.4 s
     - 53.7 s
     - 57.7 s
     - 4.3 ms
   * - supply_step
     - 7,634
     - 19,645
     - 14.5 s
     - 16.1 s
     - 25.6 s
     - 27.9 s
     - 3.7 ms
   * - column (ideal hold-off sources)
     - 6,000
     - 23,310
     - 91.7 s
     - 108.7 s
     - 107.8 s
     - 103.4 s
     - 17.3 ms
   * - column8 (eight DACs)
     - 8,233
     - 27,366
     - 156.8 s
     - 166.3 s
     - 236.6 s
     - 244.1 s
     - 29.8 ms
   * - calibrate
     - 30,613
     - 82,312
     - 60.0 s
     - 65.0 s
     -
     - 96.9 s
     - 3.2 ms
   * - trim
     - 283,978
     - 1,254,249
     - 877.1 s
     - 934.6 s
     -
     - 1368.2 s
     - 4.8 ms
   * - model (three decks)
     - 29,739
     - 76,535
     - 39.8 s
     - 51.6 s
     - 68.9 s
     - 73.1 s
     - 2.5 ms

Points and iterations are those of view b. They differ by under 1% between
the extracted views, and the schematic view takes up to 6% more points, so
the cost of a view is almost all in the CPU time a point. The extracted DAC
costs 1.4 to 1.5 times on every bench that runs it (quench, deadtime,
supply_step, column8, calibrate, trim), the shifters another 2 to 9%. The
column with ideal hold-off sources has no DAC, so its figure does not move.

Simulator settings
------------------

Every bench runs with gear integration, reltol 1e-4, KLU and xtrtol 12, and
most of them with a maximum step of 0.25 ns. At xtrtol 12 a longer step can
run into a fast edge (most often the timer's expiry), and once Newton fails
there ngspice does not recover and stops with "timestep too small". At xtrtol 3
the truncation test shortens the step before the edge, and a bench can run
without the cap (``doc/failures.rst``, CI time, attempt 8). The tighter
tolerance costs more points at every edge, so it pays only on the benches whose
time goes into power-up and ramps. The deadtime, supply_step and calibrate
decks set xtrtol 3 in their own control sections and run without the cap:

.. list-table::
   :header-rows: 1

   * - Bench, tt
     - View b, cap
     - View b, xtrtol 3
     - View d, cap
     - View d, xtrtol 3
   * - deadtime
     - 13.9 s, 7,020 points
     - 9.7 s, 2,959 points
     - 22.2 s, 7,012 points
     - 13.7 s, 2,940 points
   * - supply_step
     - 16.1 s, 7,634 points
     - 11.2 s, 3,468 points
     - 27.9 s, 7,628 points
     - 16.8 s, 3,460 points
   * - calibrate (a sample)
     - 65.0 s, 30,613 points
     - 55.8 s, 15,317 points
     - 96.9 s, 30,617 points
     - 72.1 s, 15,270 points

Their dead times move by 0.003 ns at most and the step shift by 0.015
percentage points. The deadtime and supply_step decks ran at the four corners
with the setting, the deadtime deck also with rshunt at 1e11 and 1e13 ohm and
with the planted DAC fault (range_short then reads 26.2 to 27.7 ns and is
caught). Calibrate ran its eight samples at tt (``signoff sim
signoff/gannet_quench.toml calibrate --corner tt --samples 8``, 454 CPU-seconds
against 489 for the capped deck) and one run without mismatch at each other
corner. Seven samples pick the same code, with dead times within 0.002 ns.
Sample 7 sits on the rounding of its count: at code 11 its saturating period
reads 40.811 ns against 40.797 ns with the cap, so the window holds 125 events
in place of 126, and the search keeps code 12 (38.878 ns) in place of 11
(40.441 ns). The row trimmed_deadtime then reads 38.878 to 39.720 ns over the
samples, against 39.052 to 40.441 ns with the capped deck.

The other benches keep the cap, because without it they cost the same or more,
or did not run through at every corner:

.. list-table::
   :header-rows: 1

   * - Bench, view d, tt
     - Cap, xtrtol 12
     - No cap, xtrtol 3
   * - model
     - 73.1 s
     - 48.1 s, but the DAC deck stopped at ss_cold and ff_cold
   * - quench
     - 26.9 s
     - 29.1 s
   * - supply
     - 57.7 s
     - 69.9 s
   * - column (ideal hold-off sources)
     - 103.4 s
     - 119.4 s
   * - column8 (eight DACs)
     - 244.1 s, 8,199 points, 26,781 iterations
     - 295.8 s, 5,936 points, 26,280 iterations

The power-up and the timer ramps take most of the points that the cap forces,
but they converge in one or two Newton iterations each. Without the cap the
same iterations are spent at the edges, and on the column with eight DACs a
run needs as many iterations at a higher CPU time an iteration. On the benches
that CI runs most, the cap is not the cost. A SPAD model with analog
behavioural sources alone was tried as well (attempt 9). It agrees with the
XSPICE model within 0.5% at equal settings, but it takes more points and
stopped the supply and trim benches, so the XSPICE model stays.

With the three decks changed, the projection falls by 4.8 CPU-minutes to
about 232 with every block extracted, and by 2.0 to about 150 with the
extracted pixel alone. The trim bench (91 CPU-minutes) and the column with
eight DACs (81) are what a run with every block extracted must cut.
