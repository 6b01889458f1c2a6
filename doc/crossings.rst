Crossings
=========

The locked corners pair slow transistors with the low supply and fast
transistors with the high one. The specification's ranges (3.0 to 3.6 V,
-20 to 85 C) also allow the other pairings, and the kit's resistor and
capacitor corners are independent of the MOS corner. The blocks are
therefore run once at the crossings below, outside CI, with the shortest
bench of each block.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd
     - vddl
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 3.6 V
     - 1.08 V
     - -20 C
     - wcs
   * - ff_hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 3.6 V
     - 1.32 V
     - -20 C
     - wcs

The crossings live in ``crossings/crossings.toml``, which includes the
locked limits, so ``signoff sim`` judges the locked rows of a bench at each
crossing as well. The file sits outside ``signoff/``, so CI never runs it.
To repeat every run below, type::

   make crossings

Every figure on this page comes from that run on the circuits of 555d7b0, with the four drawn blocks
extracted (the DAC with its fingers merged, as in CI).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it shows
   * - pixel, holdoff_dac, level_up
     - ``deadtime``
     - dead time at codes 0 and 31, with the code passed through level_up
   * - quench path
     - ``quench``
     - an isolated photon, then saturating light
   * - reset and stall gate
     - ``reset_photon``
     - photons swept through the reset and light that stays on, SPAD firing at any sustainable excess bias
   * - level_up, level_down
     - ``shifters``
     - delays, the event pulse at the receiver and static current
   * - holdoff_dac
     - ``dac_sweep``
     - output current over codes 0, 1, 15, 16 and 31, and settling

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 14 12 52 22

   * - Crossing
     - Bench
     - Figures
     - Verdict
   * - ss_cold_high
     - deadtime
     - code 0 68.6 ns, code 31 23.4 ns
     - range_long and range_short met
   * - ff_hot_low
     - deadtime
     - code 0 63.9 ns, code 31 22.4 ns
     - range_long and range_short met
   * - ss_bcs_hot
     - deadtime
     - code 0 66.7 ns, code 31 23.8 ns
     - range_long and range_short met
   * - ff_wcs_cold
     - deadtime
     - code 0 66.6 ns, code 31 22.4 ns
     - range_long and range_short met
   * - ss_cold_high
     - quench
     - quench 0.74 ns, peak 1.69 mA, overlap 0 ps, 13 saturating cycles;
       timeout 0.43 ns with the anode at 0.82 V, normal reset 0.50 ns
     - quench_time and peak_current met
   * - ff_hot_low
     - quench
     - quench 0.74 ns, peak 1.70 mA, overlap 0 ps, 13 saturating cycles;
       timeout 0.44 ns with the anode at 0.65 V, normal reset 0.51 ns
     - quench_time and peak_current met
   * - ss_bcs_hot
     - quench
     - quench 0.92 ns, peak 1.67 mA, overlap 0 ps, 13 saturating cycles;
       timeout 0.51 ns with the anode at 0.68 V, normal reset 0.61 ns
     - quench_time and peak_current met
   * - ff_wcs_cold
     - quench
     - quench 0.58 ns, peak 1.71 mA, overlap 0 ps, 13 saturating cycles;
       timeout 0.39 ns with the anode at 0.77 V, normal reset 0.43 ns
     - quench_time and peak_current met
   * - ss_cold_high
     - reset_photon
     - slowest quench 0.88 ns, peak 1.68 mA, balance 0.82 V above the
       trip, no miss
     - works
   * - ff_hot_low
     - reset_photon
     - slowest quench 0.95 ns, peak 1.69 mA, balance 1.06 V above the
       trip, no miss
     - works
   * - ss_bcs_hot
     - reset_photon
     - slowest quench 1.14 ns, peak 1.66 mA, balance 1.03 V above the
       trip, no miss
     - works
   * - ff_wcs_cold
     - reset_photon
     - slowest quench 0.75 ns, peak 1.71 mA, balance 0.84 V above the
       trip, no miss
     - works
   * - ss_cold_high
     - shifters
     - level_up 0.45 ns rise, 1.17 ns fall; level_down 0.29 ns rise,
       1.52 ns fall, event 4.60 ns, one edge
     - works
   * - ff_hot_low
     - shifters
     - level_up 0.32 ns rise, 1.36 ns fall; level_down 0.31 ns rise,
       1.08 ns fall, event 4.19 ns, one edge; static 3.7 nA and 7.3 nA
     - works
   * - ss_bcs_hot
     - shifters
     - level_up 0.49 ns rise, 1.77 ns fall; level_down 0.48 ns rise,
       1.59 ns fall, event 4.58 ns, one edge
     - works
   * - ff_wcs_cold
     - shifters
     - level_up 0.19 ns rise, 0.79 ns fall; level_down 0.19 ns rise,
       0.68 ns fall, event 3.82 ns, one edge
     - works
   * - ss_cold_high
     - dac_sweep
     - 1.300 uA at code 0, 4.400 uA at code 31, settled in 8.6 ns,
       MSB step -0.024 LSB from the mean step
     - works, monotonic
   * - ff_hot_low
     - dac_sweep
     - 1.300 uA at code 0, 4.400 uA at code 31, settled in 9.6 ns,
       MSB step -0.021 LSB
     - works, monotonic
   * - ss_bcs_hot
     - dac_sweep
     - 1.300 uA at code 0, 4.400 uA at code 31, settled in 9.5 ns,
       MSB step -0.021 LSB
     - works, monotonic
   * - ff_wcs_cold
     - dac_sweep
     - 1.300 uA at code 0, 4.400 uA at code 31, settled in 8.3 ns,
       MSB step -0.024 LSB
     - works, monotonic

No block stops working or misses a row at a crossing, so no crossing is
kept as a row. The column and trim benches were not run at the crossings.
The DAC's step from code 15 to code 16 is 0.98 of the mean step at every
crossing. The reset timeout and the normal reset both run from the switch
closing. When the timeout runs out, a normal reset has the anode at 0.65 to
0.82 V, well below the stall gate's 1.3 to 1.6 V trip, so the gate never
acts on a normal reset, and an avalanche in the reset is quenched within
1.14 ns. No row holds the DAC's linearity, and the trim search only needs it
monotonic.

SPAD bias before the 3.3 V rail
-------------------------------

The power-up order is 3.3 V, then 1.2 V, then the SPAD bias. The
``bias_first`` bench shows what happens when the order is broken. The SPAD
bias ramps to 12.5 V in 40 ns while both logic rails are held at 0 V, and a
photon arrives at 200 ns. Because the unpowered anode floats up to about
0.3 V, below the model's 2.25 V trigger, the bench lets the SPAD fire at
any excess bias that sustains an avalanche, as a dark count would. The 3.3 V
rail ramps up at 500 ns, and an isolated photon at 1.5 us checks the pixel
at code 10. The run is ``make crossings`` at the four locked corners, on the
four extracted blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current into the dead 3.3 V rail
     - Anode
     - Avalanche stops
     - Armed again
     - Dead time afterwards
   * - tt
     - 1.09 mA
     - 1.90 V
     - 13.7 ns
     - 215 ns
     - 40.1 ns
   * - ss_hot
     - 1.10 mA
     - 1.90 V
     - 14.6 ns
     - 238 ns
     - 40.5 ns
   * - ss_cold
     - 1.06 mA
     - 1.92 V
     - 14.8 ns
     - 263 ns
     - 38.6 ns
   * - ff_cold
     - 1.11 mA
     - 1.89 V
     - 12.8 ns
     - 185 ns
     - 39.5 ns

Times are counted from the start of the 20 ns rail ramp. With the rail
absent, the avalanche latches and its whole current (about 1.1 mA a pixel)
flows from the anode through the quench PMOS, the only device between the
anode and the 3.3 V rail, into that rail, which the bench holds at 0 V. Once the rail comes up, the quench stops the
avalanche within 15 ns. The pixel is armed again only after the DAC's
reference has settled, and the next photon gives one avalanche and a normal
dead time. The pixel recovers by itself, but a tile of 64 pixels would push
about 70 mA into an unpowered rail, so the power-up order must be kept.
