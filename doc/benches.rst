Benches
=======

Each bench is a plain ngspice deck in ``benches/``, except ``trim`` and ``model``, which are Python scripts around decks, and ``logic`` and ``flow``, which are Python scripts around Icarus and the OpenROAD flow. The time a run is the mean wall time of that bench's runs in the CI run given in the README, on an 8-core machine with up to eight runs side by side, so a run alone takes less.

.. list-table::
   :header-rows: 1

   * - Bench
     - Contents
     - Runs in CI
     - Time a run
   * - quench
     - pixel, DAC, bus, receiver; an isolated photon, then 13 saturating cycles, with the reset timeout printed
     - 4 corners, and 4 for a planted fault
     - 0.74 min
   * - deadtime
     - pixel, DAC, level_up; isolated photons at code 0 and code 31
     - 4 corners, and 4 for a planted fault
     - 0.36 min
   * - supply_step
     - dead time at code 10 with a 100 mV step of vdd 20 ns into the ramp, both signs
     - tt, ss_cold
     - 0.49 min
   * - column
     - eight pixels on their shared bus, each on its own DAC and fired in turn while selected, five level_up on one shared code
     - 5 samples at each of 4 corners
     - 6.7 min
   * - supply
     - pixel, DAC, shifters at code 10, 20 laser periods
     - tt
     - 1.6 min
   * - calibrate
     - the search replayed on the transistors: six trial codes, each a short saturating run, then an isolated photon at the chosen code
     - 8 samples at tt
     - 2.3 min
   * - trim
     - whole circuit with trim_search in co-simulation: the search, two isolated photons, 32 laser pulses
     - 4 corners
     - 36.3 min
   * - model
     - DAC at every code and the pixel timer on five bench currents, fitted into the model; the model in Icarus against transistor dead times at codes 0, 16 and 31; the model's search at 27 C and 3.3 V
     - 4 corners, and 4 for a planted fault
     - 3.1 min
   * - logic
     - trim_search around the model in Icarus, and the reset test
     - once
     - 0.05 min
   * - flow
     - stock OpenROAD flow of trim_search, OpenSTA at the slow and fast corners
     - once
     - 7.2 min
   * - reset_photon (``signoff/pixel_cases.toml``)
     - photons swept through the reset, then 100 ns of light that stays on, SPAD firing at any sustainable excess bias; onset to quench of every avalanche, events, peak current and balance
     - 4 corners
     - 2.9 min
   * - calibrate_any (``signoff/pixel_cases.toml``)
     - as calibrate, with a SPAD that fires at any sustainable excess bias
     - 8 samples at tt
     - 2.9 min
   * - pixel_quench (``signoff/pixel.toml``)
     - the pixel alone on a fixed hold-off current, with DRC, LVS, extraction and a planted layout fault
     - 3 corners
     - 0.16 min
   * - dac_steps (``signoff/holdoff_dac.toml``)
     - the drawn DAC alone at every code, with DRC, LVS, its merged extraction and a planted fault in schematic and layout
     - 3 corners, and 3 for the fault
     - 0.06 min
   * - shifter_delay (``signoff/shifters.toml``)
     - both drawn level shifters alone, level_up into the drawn DAC's b4 input and level_down on a 3 ns bus event, with DRC, LVS and extraction
     - 3 corners
     - 0.06 min

The whole CI run of 555d7b0 took 384.1 CPU-minutes and 75.4 minutes on the 8-core machine (README). Added run by run, its wall times were 145 minutes for trim, 133 for column, 23 for calibrate_any, 18 for calibrate, 12 each for model and reset_photon and 13 for the rest, with the planted faults besides. The stall gate costs a trim run 9%: side by side at tt, a trim run took 2,623 CPU-seconds with the present pixel and 2,400 with the pixel before it (``/usr/bin/time signoff sim signoff/gannet_quench.toml trim --corner tt`` on 555d7b0 and on a3e49e7).

``doc/cpu.rst`` breaks a CI run down bench by bench and gives each whole-circuit bench's time points, Newton iterations and CPU time with each block as schematic or extracted, measured before the DAC was drawn again and merged.

Every bench runs with gear integration, reltol 1e-4, KLU, a 0.25 ns step cap and xtrtol 12 (the circuits with the SPAD model's XSPICE parts would otherwise run with a trtol of 1), and with a 1 Tohm shunt on every node for the resistor bodies that the extraction leaves without a DC path. The deadtime, supply_step and calibrate benches instead set xtrtol 3 and run without the cap, which saves them a quarter to two fifths of their CPU time (``doc/cpu.rst``). The trim bench alone takes a chgtol of 2e-14 and clock edges of 1 ns, which hold its dead times within 0.02 ns at every corner and save about a sixth of its Newton iterations. The attempts that led there are in ``doc/failures.rst``.

The calibrate bench takes each trial code through the five level_up shifters from 1.2 V sources through 1 kohm, runs the power-up and the first four events under saturating light, and takes the count that a window of 128 cycles of the 25 MHz clock would hold (5120 ns over the settled period, to the nearest whole event). It keeps a trial bit while the count is below 128, and in a sixth step keeps whichever of c and c + 1 has the count nearer 128, the lower on a tie, as trim_search does. The search itself lives in ``benches/calibrate_search.sp``, and ``calibrate`` and ``calibrate_any`` differ only in the SPAD's trigger level. Without mismatch at tt, calibrate and trim pick the same code:

.. list-table::
   :header-rows: 1

   * - Bench (tt, no mismatch, every block extracted, on the pixel of 555d7b0)
     - Code
     - Saturating period
     - Dead time
   * - calibrate (``signoff sim signoff/gannet_quench.toml calibrate --corner tt --samples 0``)
     - 10
     - 40.45 ns
     - 40.06 ns
   * - calibrate_any (``signoff sim signoff/pixel_cases.toml calibrate_any --corner tt --samples 0``)
     - 10
     - 40.76 ns
     - 40.06 ns
   * - trim (CI run given in the README)
     - 10
     - 40.42 ns
     - 40.04 ns


With the SPAD that fires only at 2.25 V, the saturating period is 0.38 to 0.39 ns longer than the isolated dead time at tt, and with one that fires at any sustainable excess 0.70 ns longer, so the search lands that much below 40 ns (the datasheet's Saturating period and dead time gives every corner).

The ``supply_step`` bench keeps the larger shift of its two steps, which is the falling one's: a 100 mV fall of VDD with a 1 ns edge, 20 ns into a hold-off ramp that starts 150 ns after a 100 mV rise has ended, moves the dead time by 6.7 ps/mV at tt and 6.2 ps/mV at ss_cold (1.68% and 1.61%, every block extracted, CI run given in the README). Part of that shift comes through the DAC, which is still settling from the earlier edge. With the DAC's schematic it was 1.0% and 0.85% (``doc/layout.rst``).

The SPAD is a bench element (``benches/spad.sp``): breakdown 10 V, excess bias 2.5 V from a 12.5 V supply through 50 ohm and 10 pF, 60 fF, 500 ohm, 100 ps build-up, 100 uA latching current, triggered by a photon only at 2.25 V of excess bias or more, and counting its own avalanches. The ``reset_photon`` and ``calibrate_any`` benches lower only the trigger level, to the 0.05 V at which the avalanche can sustain itself, so that photons during the reset fire it, as they fire a real SPAD. Such a SPAD can fire twice in one cycle, once in the reset and once more as the quench lifts the anode through that level, so these benches count events rather than avalanches where they need a period. Light pulses from repeated sources are 200 ps wide (100 ps in the reset sweep).

Every statistics line of a bench (``rowline``, ``colline``) ends in ``benches/lines.sp``: 45 kohm of rppd to the 1.2 V rail and 30 fF of wire, as a line of the tile would end in its receiver's pull-up. The line is back up within a few ns of each event, so every event finds it in the same state. Its current comes from the 1.2 V rail and is not part of the supply bench's 3.3 V figure.

The column bench gives each of its eight positions a subcircuit of its own (``position``) with the SPAD, its photon, the row select through 1 kohm, the 1 uA sink of its DAC's reference through 1 Gohm and 50 fF, and its row line. The eight DACs share code 10 on five level_up instances, where the tile gives each pixel its own five. The first photon comes at 1 us, once the eight references have settled (the bench prints how far hbias moved in the last 100 ns before it, 0.15 mV or less in the CI run), and each position fires 50 ns after the one before, 10 ns after that one's hold-off has expired.


