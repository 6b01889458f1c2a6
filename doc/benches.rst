Benches
=======

Each bench is a plain ngspice deck in ``benches/``, except ``trim`` and ``model``, which are Python scripts around decks, and ``logic`` and ``flow``, which are Python scripts around Icarus and the OpenROAD flow. The CPU time is one core's user time for one run at tt, measured with ``/usr/bin/time`` around ``signoff sim`` on the commit of the CI run under Results (for dac_steps, on the commit that added it).

.. list-table::
   :header-rows: 1

   * - Bench
     - Contents
     - Runs in CI
     - CPU time a run
   * - quench
     - pixel, DAC, bus, receiver; an isolated photon, then 13 saturating cycles
     - 4 corners
     - 0.3 min
   * - deadtime
     - pixel, DAC, level_up; isolated photons at code 0 and code 31
     - 4 corners
     - 0.2 min
   * - supply_step
     - dead time at code 10 with a 100 mV step of vdd 20 ns into the ramp, both signs
     - tt, ss_cold
     - 0.25 min
   * - column
     - eight pixels on their shared bus, each fired in turn while selected
     - 5 samples at each of 4 corners
     - 1.4 min
   * - supply
     - pixel, DAC, shifters and line pull-ups at code 10, 20 laser periods
     - tt
     - 0.6 min
   * - calibrate
     - the search replayed on the transistors: six trial codes, each a short saturating run, then an isolated photon at the chosen code
     - 8 samples at tt
     - 1.05 min
   * - trim
     - whole circuit with trim_search in co-simulation: the search, two isolated photons, 32 laser pulses
     - 4 corners
     - 17.3 min
   * - model
     - DAC at every code and the pixel timer on five bench currents, fitted into the model; the model in Icarus against transistor dead times at codes 0, 16 and 31; the model's search at 27 C and 3.3 V
     - 4 corners
     - 0.7 min at tt, 1.2 min at the others
   * - logic
     - trim_search around the model in Icarus, and the reset test
     - once
     - 0.03 min
   * - flow
     - stock OpenROAD flow of trim_search, OpenSTA at the slow and fast corners
     - once
     - 2.2 min
   * - reset_photon (``signoff/pixel_cases.toml``)
     - photons swept through the reset, SPAD firing at any sustainable excess bias
     - 4 corners
     - 0.8 min
   * - pixel_quench (``signoff/pixel.toml``)
     - the pixel alone on a fixed hold-off current, with DRC, LVS, extraction and a planted layout fault
     - 3 corners
     - 0.07 min
   * - dac_steps (``signoff/holdoff_dac.toml``)
     - the drawn DAC alone at every code, with DRC, LVS, extraction and a planted fault in schematic and layout
     - 3 corners
     - 0.17 min
   * - shifter_delay (``signoff/shifters.toml``)
     - both drawn level shifters alone, level_up into the DAC's bit-4 input and level_down on a 3 ns bus event, with DRC, LVS and extraction
     - 3 corners
     - 0.02 min


The whole ``.ci/run`` in a clean clone of a8e4679, timed with ``/usr/bin/time -v`` with an empty HOME on this 8-core machine, took 150.9 CPU-minutes of user time and 1.4 of system time (152.3 in all) and 31.4 minutes of wall time. That is over the 150 CPU-minutes that a 2-core CI machine allows, and ``signoff/pending`` keeps it open. The CPU times a run in the table above were measured on an earlier commit on a quiet machine, and with eight runs side by side the same runs take about a third longer in CPU time (a trim run at tt took 1375 CPU-seconds with the old trim deck and 1100 with the new one when run together with other benches, against 17.6 CPU-minutes for the old deck alone).

``doc/cpu.rst`` breaks a CI run down bench by bench, gives each whole-circuit bench's time points, Newton iterations and CPU time with each block as schematic or extracted, and projects a run with every block extracted and eight DACs in the column at about 236 CPU-minutes.

Every bench runs with gear integration, reltol 1e-4, KLU, a 0.25 ns step cap and xtrtol 12 (the circuits with the SPAD model's XSPICE parts would otherwise run with a trtol of 1), and with a 1 Tohm shunt on every node for the resistor bodies that the extraction leaves without a DC path. The deadtime, supply_step and calibrate benches instead set xtrtol 3 and run without the cap, which saves them a quarter to two fifths of their CPU time (``doc/cpu.rst``). The trim bench alone takes a chgtol of 2e-14 and clock edges of 1 ns, which hold its dead times within 0.02 ns at every corner and save about a sixth of its Newton iterations. The attempts that led there are in ``doc/failures.rst``.

The calibrate bench takes each trial code through the five level_up shifters from 1.2 V sources through 1 kohm, runs the power-up and four saturating avalanches, and takes the count that a window of 128 cycles of the 25 MHz clock would hold (5120 ns over the settled period, to the nearest whole event). It keeps a trial bit while the count is below 128, and in a sixth step keeps whichever of c and c + 1 has the count nearer 128, the lower on a tie, as trim_search does. Without mismatch at tt, calibrate and trim pick the same code:

.. list-table::
   :header-rows: 1

   * - Bench (tt, no mismatch, extracted pixel)
     - Code
     - Saturating period
     - Dead time
   * - calibrate (``signoff sim signoff/gannet_quench.toml calibrate --corner tt --samples 0``)
     - 10
     - 40.21 ns
     - 39.86 ns
   * - trim (``signoff sim signoff/gannet_quench.toml trim --corner tt``)
     - 10
     - 40.20 ns
     - 39.87 ns


The saturating period is 0.33 to 0.35 ns longer than the isolated dead time, so the search lands that much below 40 ns.

A supply step moves the dead time by 4.0 ps/mV at tt and 3.1 ps/mV at ss_cold (``supply_step`` bench, extracted pixel, larger of both signs): a 100 mV step with a 1 ns edge in mid-ramp moves it by 1.01% and 0.82%.

The SPAD is a bench element (``benches/spad.sp``): breakdown 10 V, excess bias 2.5 V from a 12.5 V supply through 50 ohm and 10 pF, 60 fF, 500 ohm, 100 ps build-up, 100 uA latching current, triggered by a photon only at 2.25 V of excess bias or more, and counting its own avalanches. The ``reset_photon`` bench lowers only the trigger level, so that photons during the reset can fire it. Light pulses from repeated sources are 200 ps wide (100 ps in the reset sweep).


