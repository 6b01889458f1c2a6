Benches
=======

Each bench is a plain ngspice deck in ``benches/``, except ``trim`` and ``model``, which are Python scripts around decks, and ``logic`` and ``flow``, which are Python scripts around Icarus and the OpenROAD flow. The time a run is the mean wall time of that bench's runs in the CI run given in the README, on an 8-core machine with about five runs side by side, where each run has one core to itself and so takes about its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Contents
     - Runs in CI
     - Time a run
   * - quench
     - pixel, DAC, bus, receiver; an isolated photon, then 13 saturating cycles, with the reset timeout printed
     - 4 corners, and 4 for a planted fault
     - 0.43 min
   * - deadtime
     - pixel, DAC, level_up; isolated photons at code 0 and code 31
     - 4 corners, and 4 for a planted fault
     - 0.18 min
   * - supply_step
     - dead time at code 10 with a 100 mV step of vdd 20 ns into the ramp, both signs
     - tt, ss_cold
     - 0.30 min
   * - column
     - eight pixels on their shared bus, each on its own DAC and fired in turn while selected, five level_up on one shared code
     - 5 samples at each of 4 corners
     - 3.5 min
   * - supply
     - pixel, DAC, shifters at code 10, 20 laser periods
     - tt
     - 0.70 min
   * - calibrate
     - the search replayed on the transistors: six trial codes, each a short saturating run, then an isolated photon at the chosen code
     - 8 samples at tt
     - 0.98 min
   * - trim
     - whole circuit with trim_search in co-simulation: the search, two isolated photons, 32 laser pulses
     - 4 corners
     - 19.2 min
   * - model
     - DAC at every code and the pixel timer on five bench currents, fitted into the model; the model in Icarus against transistor dead times at codes 0, 16 and 31; the model's search at 27 C and 3.3 V
     - 4 corners, and 4 for a planted fault
     - 1.2 min
   * - logic
     - trim_search around the model in Icarus, and the reset test
     - once
     - 0.03 min
   * - flow
     - stock OpenROAD flow of trim_search, OpenSTA at the slow and fast corners
     - once
     - 4.1 min
   * - reset_photon (``signoff/pixel_cases.toml``)
     - photons swept through the reset, then 100 ns of light that stays on, SPAD firing at any sustainable excess bias; onset to quench of every avalanche, events, peak current and balance
     - 4 corners
     - 1.1 min
   * - calibrate_any (``signoff/pixel_cases.toml``)
     - as calibrate, with a SPAD that fires at any sustainable excess bias
     - 8 samples at tt
     - 0.98 min
   * - pixel_quench (``signoff/pixel.toml``)
     - the pixel alone on a fixed hold-off current, with DRC, LVS, extraction and a planted layout fault
     - 3 corners
     - 0.07 min
   * - dac_steps (``signoff/holdoff_dac.toml``)
     - the drawn DAC alone at every code, with DRC, LVS, its merged extraction and a planted fault in schematic and layout
     - 3 corners, and 3 for the fault
     - 0.03 min
   * - shifter_delay (``signoff/shifters.toml``)
     - both drawn level shifters alone, level_up into the drawn DAC's b4 input and level_down on a 3 ns bus event, with DRC, LVS and extraction
     - 3 corners
     - 0.03 min

CI_TIME_DOC

``doc/cpu.rst`` breaks a CI run down bench by bench and gives each whole-circuit bench's time points, Newton iterations and CPU time with each block as schematic or extracted, measured before the DAC was drawn again and merged.

Every bench runs with gear integration, reltol 1e-4, KLU, a 0.25 ns step cap and xtrtol 12 (the circuits with the SPAD model's XSPICE parts would otherwise run with a trtol of 1), and with a 1 Tohm shunt on every node for the resistor bodies that the extraction leaves without a DC path. The deadtime, supply_step and calibrate benches instead set xtrtol 3 and run without the cap, which saves them a quarter to two fifths of their CPU time (``doc/cpu.rst``). The trim bench alone takes a chgtol of 2e-14 and clock edges of 1 ns, which hold its dead times within 0.02 ns at every corner and save about a sixth of its Newton iterations. The attempts that led there are in ``doc/failures.rst``.

The calibrate bench takes each trial code through the five level_up shifters from 1.2 V sources through 1 kohm, runs the power-up and the first four events under saturating light, and takes the count that a window of 128 cycles of the 25 MHz clock would hold (5120 ns over the settled period, to the nearest whole event). It keeps a trial bit while the count is below 128, and in a sixth step keeps whichever of c and c + 1 has the count nearer 128, the lower on a tie, as trim_search does. The search itself lives in ``benches/calibrate_search.sp``, and ``calibrate`` and ``calibrate_any`` differ only in the SPAD's trigger level. Without mismatch at tt, calibrate and trim pick the same code:

.. list-table::
   :header-rows: 1

   * - Bench (tt, no mismatch, on a8e4679 with the extracted pixel and the DAC and shifters as schematics)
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


The saturating period is 0.33 to 0.35 ns longer than the isolated dead time, so the search lands that much below 40 ns. In the CI run given in the README, with every block extracted, the trim bench at tt gives code 10, a saturating period of 40.195 ns and a dead time of 39.84 ns.

A supply step moves the dead time by 6.6 ps/mV at tt and 6.0 ps/mV at ss_cold (``supply_step`` bench, every block extracted, larger of both signs, in the CI run given in the README): a 100 mV step with a 1 ns edge in mid-ramp moves it by 1.67% and 1.57%. With the DAC's schematic it was 1.0% and 0.85% (``doc/layout.rst``).

The SPAD is a bench element (``benches/spad.sp``): breakdown 10 V, excess bias 2.5 V from a 12.5 V supply through 50 ohm and 10 pF, 60 fF, 500 ohm, 100 ps build-up, 100 uA latching current, triggered by a photon only at 2.25 V of excess bias or more, and counting its own avalanches. The ``reset_photon`` and ``calibrate_any`` benches lower only the trigger level, to the 0.05 V at which the avalanche can sustain itself, so that photons during the reset fire it, as they fire a real SPAD. Such a SPAD can fire twice in one cycle, once in the reset and once more as the quench lifts the anode through that level, so these benches count events rather than avalanches where they need a period. Light pulses from repeated sources are 200 ps wide (100 ps in the reset sweep).

Every statistics line of a bench (``rowline``, ``colline``) ends in ``benches/lines.sp``: 45 kohm of rppd to the 1.2 V rail and 30 fF of wire, as a line of the tile would end in its receiver's pull-up. The line is back up within a few ns of each event, so every event finds it in the same state. Its current comes from the 1.2 V rail and is not part of the supply bench's 3.3 V figure.

The column bench gives each of its eight positions a subcircuit of its own (``position``) with the SPAD, its photon, the row select through 1 kohm, the 1 uA sink of its DAC's reference through 1 Gohm and 50 fF, and its row line. The eight DACs share code 10 on five level_up instances, where the tile gives each pixel its own five. The first photon comes at 1 us, once the eight references have settled (the bench prints how far hbias moved in the last 100 ns before it, 0.15 mV or less in the CI run), and each position fires 50 ns after the one before, 10 ns after that one's hold-off has expired.


