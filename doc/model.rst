Model, logic and flow
=====================

Model
-----

``model/pixel_model.sv`` is a timed real-number model of one pixel with its DAC. An avalanche starts ``trigger_ns`` after a photon that finds the pixel armed, or after each re-arm under saturating light. The event follows the onset by ``path_ns`` and lasts ``width_ns``, the quench comes ``quench_ns`` after the onset, and the pixel re-arms after the dead time t_fixed + K / (n_base + code). The model bench (``benches/model.py``) takes the parameters from block simulations at the corner it runs at: the DAC current at every code, fitted to a line i_lsb (n_base + code), and the pixel timer on five bench currents from 1.3 to 4.4 uA, fitted to t_fixed + Q / I, so that K = Q / i_lsb. It writes them into its run folder (``model_parameters.txt``, with the curve over every code in ``model_curve.csv``), runs the model in Icarus, and compares its dead time at codes 0, 16 and 31 with the whole pixel, DAC and level_up shifters on transistors at the same corner. For the trimmed drift it repeats the block simulations at 27 C and 3.3 V with the corner's process, lets ``trim_search`` search on that model, and gives the dead time of the chosen code on the corner's own model.

.. list-table::
   :header-rows: 1

   * - Parameter (CI run given in the README, model bench, every block extracted)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - t_fixed
     - 4.69 ns
     - 5.99 ns
     - 4.89 ns
     - 3.88 ns
   * - K
     - 813.1 ns
     - 792.1 ns
     - 775.5 ns
     - 817.6 ns
   * - n_base
     - 13.02
     - 13.01
     - 13.02
     - 13.03
   * - i_lsb
     - 0.1000 uA
     - 0.1000 uA
     - 0.0999 uA
     - 0.1000 uA
   * - trigger_ns (saturating period less dead time)
     - 0.395 ns
     - 0.850 ns
     - 0.402 ns
     - 0.083 ns
   * - quench_ns
     - 0.717 ns
     - 0.909 ns
     - 0.765 ns
     - 0.581 ns
   * - path_ns (onset to event)
     - 1.315 ns
     - 1.896 ns
     - 1.543 ns
     - 0.977 ns
   * - width_ns (event pulse)
     - 5.28 ns
     - 6.39 ns
     - 5.78 ns
     - 4.57 ns

The model bench fires its saturating light at the SPAD model that triggers only at 2.25 V of excess bias, so ``trigger_ns`` is the time from the re-arm to the next onset. A SPAD that fires at any positive excess fires again in the reset instead, and the stall gate quenches it, which the model does not represent (the datasheet's Saturating period and dead time gives both).

The model's largest error is at code 31, where its dead time is 0.42% longer than the transistors' at tt (23.159 ns against 23.061 ns) and 0.46% at ff_cold.

Logic bench and flow
--------------------

The logic bench (``benches/logic.py``) compiles two testbenches with Icarus. ``tests/logic_tb.sv`` runs trim_search around the model: searches over K and t_fixed spread by plus and minus 30%, each of which must land on a code whose window count is within one count as near 128 as that of the code nearest 40 ns, a step-by-step check of every window's count and trial decision (with one case built so that a window holds exactly 128 events), count mode up to saturation at 511, a host write during a search, while idle and on the clock edges where count mode opens and closes its gate, a start before done, a start in count mode, a start whose synchronised edge meets a host write, and a reset in every state. ``tests/logic_reset_tb.sv`` holds every input unknown during reset and fails on any output bit that is unknown after it. The RTL's own testbench (``tests/trim_search_tb.sv``, ``make test-logic``) stays as it was, with its listed miss.

``flow/run.sh`` runs the stock OpenROAD flow of ``$FLOW_HOME`` on ``rtl/trim_search.sv`` (platform ihp-sg13g2, ``flow/config.mk``, ``flow/constraint.sdc``) into a folder given to it: Yosys with read_slang, a 175 um square die, timing repaired at the slow and fast corners, and detailed routing. The SDC declares the 25 MHz ``clk`` and the event counter's own clock ``event`` at 20 ns (the shortest dead time), the two as asynchronous clock groups, and a 5% derate on cells and nets. The flow bench (``benches/flow.py``) runs it in its run folder, times the routed design with OpenSTA on one corner's Liberty at a time with the platform's extraction rules, and reads the violations left by the last pass of the detailed router.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Configuration
     - Must fail
   * - DAC bit 4 drawn with the width of bit 3, in the schematic and the layout, rebuilt by ``make layout``
     - ``dac_msb_half.patch``
     - ``signoff/gannet_quench.toml``
     - range_short, and model_agreement (a second entry)
   * - interlock inverter on the quench gate sized the wrong way round, in the schematic and the layout
     - ``interlock_inverted.patch``
     - ``signoff/gannet_quench.toml``
     - quench_reset_overlap
   * - search keeps a trial bit at exactly 128
     - ``keep_at_target.patch``
     - ``signoff/gannet_quench.toml``
     - logic_bench
   * - hold net's Metal4 riser left out
     - ``hold_riser.patch``
     - ``signoff/pixel.toml``
     - LVS
   * - DAC bit 4 drawn with the width of bit 3, in the schematic and the layout, rebuilt by ``make layout``
     - ``dac_msb_half.patch``
     - ``signoff/holdoff_dac.toml``
     - dac_step_min



