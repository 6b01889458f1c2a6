# gannet-quench

gannet-quench is an active quench and reset front end for single-photon avalanche diodes, delivered as a hard macro on IHP SG13G2 for the photon-counting tile of a time-of-flight PET detector. Each pixel quenches its SPAD within about a nanosecond, holds it off for a dead time that is trimmed in production to 40 ns, so that it recovers inside one 50 ns period of the tile's 20 MHz laser calibration, and puts a 4 ns event pulse on its column bus. The circuits are hand-written SPICE on the kit's 3.3 V devices, and the trim search is synthesisable SystemVerilog.

```
                12.5 V SPAD bias
                      |
                    SPAD (bench model)
                      | anode
 +--------------------+-------------------------------- pixel ----------------+
 | switch + rppd limiter (also the reset)     sense inverter (trip 1.1 to 1.2 V) |
 | hold latch -> break-before-make -> quench pull-up          arm latch         |
 | hold-off timer: hbias mirror -> PMOS source -> MOS capacitor -> threshold   |
 | reset timeout (about 1.5 ns)                                                |
 | one-shot (4 to 5 ns) -> output inverter -> transmission gate -> col         |
 |                      -> row and column pull-downs                           |
 +-----^-------------------------------------------------------|---------------+
       | hbias (1.3 to 4.4 uA)                                  | col bus, 8 pixels
 holdoff_dac (cascoded PMOS) <- iref 1 uA                level_down (3.3 V to 1.2 V)
       ^ b4..b0 (3.3 V)                                         | event
 level_up x5 (1.2 V to 3.3 V)                                   v
       ^ code[4:0]  <------------------ trim_search (1.2 V, 25 MHz clk) <- start
```

## Results

Every figure below comes from one run of `.ci/run` (which calls `make check`) in a clean clone of commit a8e4679 with a copy of the shared specification beside it, whose circuits and benches this commit keeps. The pixel is the drawn one with its extracted wiring capacitance. The DAC and the level shifters are drawn and checked alone (`signoff/holdoff_dac.toml`, `signoff/shifters.toml`), but the whole-circuit benches run their schematics (`signoff/pending` gives the reasons). The corners are the four of the specification (tt; ss at 3.0 V and 85 C; ss at 3.0 V and -20 C; ff at 3.6 V and -20 C).

| Row | Limit | Worst | Where | View | Run |
|---|---|---|---|---|---|
| quench_time | at most 1.5 ns | 0.931 ns | ss_hot | extracted pixel | `signoff run signoff/gannet_quench.toml`, quench |
| peak_current | at most 3.5 mA | 1.698 mA | ff_cold | extracted pixel | same, quench |
| range_long | at least 60 ns | 64.06 ns | ss_cold | extracted pixel | same, deadtime |
| range_short | at most 25 ns | 23.65 ns | ss_hot | extracted pixel | same, deadtime |
| trimmed_deadtime | 37.6 to 42.4 ns | 39.05 ns (39.05 to 40.44 ns, codes 9 to 11) | tt, 8 mismatch samples | extracted pixel | same, calibrate |
| delay_spread | at most 100 ps | 35.7 ps | ss_hot, 5 mismatch samples a corner | extracted pixels | same, column |
| supply_current | at most 100 uA | 69.8 uA | tt | extracted pixel | same, supply |
| function_typical | 0 counts | 0 | tt | extracted pixel | same, trim |
| function_corners | 0 counts | 0 at every corner | all four | extracted pixel | same, trim |
| model_agreement | at most 5% | 0.54% | ff_cold | model against the extracted pixel | same, model |
| logic_bench | 0 checks | 0 | once | model and RTL in Icarus | same, logic |
| logic_reset | 0 outputs | 0 | once | RTL in Icarus | same, logic |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 16.76 ns, 0.290 ns | slow Liberty, 5% derate | routed trim logic | same, flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 18.65 ns, 0.123 ns | fast Liberty, 5% derate | routed trim logic | same, flow |
| flow_violations | 0 | 0 | | routed trim logic | same, flow |
| trimmed_drift (stretch) | at most 10% | 7.65% (code 11 chosen at 27 C and 3.3 V) | ss_cold | model | same, model |
| dac_settled (own) | at most 0.05 LSB | 0.011 LSB | ff_cold | schematic DAC on the extracted pixel | same, model |
| delay_spread_stretch (stretch) | at most 60 ps | 35.7 ps | ss_hot | extracted pixels | same, column |
| quench_reset_overlap (own) | 0 ps | 0 ps at every corner | all four | extracted pixel | same, quench |
| supply_step_shift (own, stretch) | at most 2% | 1.01% | tt (0.82% at ss_cold) | extracted pixel | same, supply_step |
| trimmed_deadtime_search (own) | 37.6 to 42.4 ns | 39.87 ns, code 10 | tt | extracted pixel | same, trim |
| reset_photon_counted (own) | 0 counts | 0 at every corner | all four | extracted pixel | `signoff run signoff/pixel_cases.toml` |
| reset_photon_peak (own) | at most 3.5 mA | 1.695 mA | ff_cold | extracted pixel | same |
| balance_margin (own) | at least 0.4 V | 0.850 V | ff_cold | extracted pixel | same |
| pixel_quench_time (own) | at most 1.5 ns | 0.928 ns | ss_hot | extracted pixel alone | `signoff run signoff/pixel.toml` |

The trim bench at the other corners, on the same run: the search picks code 11 at ss_hot (38.76 ns), 9 at ss_cold (39.92 ns) and 9 at ff_cold (40.87 ns), and counts all 32 laser pulses everywhere. Every configuration in `signoff/` ends in SIGNOFF PASS, and the four planted faults of `signoff/gannet_quench.toml`, the one of `signoff/pixel.toml` and the one of `signoff/holdoff_dac.toml` are caught. On the same run, `signoff/holdoff_dac.toml` gives dac_step_min 0.639 LSB (ff_cold, at least 0.5) and `signoff/shifters.toml` gives level_up_delay 1.83 ns and level_down_delay 1.62 ns (ss_hot, at most 2.5 ns), all extracted. What is still open, with its reason, is in `signoff/pending`, which `make check` prints at its end.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Yosys with read_slang, KLayout, the OpenROAD flow scripts under `$FLOW_HOME` with their ihp-sg13g2 platform, and `signoff`. Then:

```
make          # builds the trim logic and runs every bench at the typical corner
make check    # runs the project's own tests, signoff on every configuration, and prints signoff/pending
```

`make plots` draws the datasheet's curves from the run folders of a whole `signoff run` (it installs matplotlib into `build/venv`), and `make picture` draws the layouts.

`signoff` is the project's sign-off tool and is required. A run is signed off only when its last line reads `SIGNOFF PASS`; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Blocks

| Block | File | Ports |
|---|---|---|
| pixel | `cells/pixel.sp` | anode, hbias, sel, sel_n, col, rowline, colline, vdd, vss |
| holdoff_dac | `cells/holdoff_dac.sp` | iref, b0 to b4, iout, vdd, vss |
| level_up | `cells/level_up.sp` | a, y, vddl, vdd, vss |
| level_down | `cells/level_down.sp` | a, y, vddl, vss |
| column of eight | `cells/column.sp` (a level above, included by the column bench) | anode0 to 7, hbias0 to 7, sel0 to 7, sel_n0 to 7, row0 to 7, colline, event, vddl, vdd, vss |
| trim_search | `rtl/trim_search.sv` | clk, rst_n, start, event, count_en, host_we, host_code[4:0], code[4:0], done, count[8:0] |
| pixel timing model | `model/pixel_model.sv` | t_fixed_ns, k_ns, n_base, trigger_ns, quench_ns, path_ns, width_ns, code[4:0], photon, saturate, avalanche, quenched, event, armed |

The DAC gives 0.1 uA a code step on a base of 13 units, mirrored from the 1 uA reference. Power-up order is 3.3 V, then 1.2 V, then the SPAD bias, which is removed first. `doc/datasheet.rst` is the user guide: pins, operating range, the production trim procedure and the main curves.

### Host interface of trim_search

Every port is synchronous to `clk` except `start`, `count_en` and `event`. `start` and `count_en` pass through two-stage synchronisers, and `event` clocks the Gray-coded event counter, whose value the `clk` domain reads only after it has been frozen for three cycles.

| Port | Direction | Use |
|---|---|---|
| host_we | input | high on a `clk` edge puts `host_code` in force at that edge, lowers `done` and ends a search in progress; count mode goes on, and a `start` edge on the same clock edge wins |
| host_code[4:0] | input | code of the host write |
| code[4:0] | output | code in force, to the level_up shifters, and the read-back of the code |
| count[8:0] | output | events of the last window or count-mode gate, saturating at 511 |
| done | output | high once a search has ended, low from a `start` or a host write |
| start | input | a rising edge starts the search from code 16 in every state, also during a search or in count mode |
| count_en | input | events are counted while it is high |

### Model

`model/pixel_model.sv` is a timed real-number model of one pixel with its DAC. An avalanche starts `trigger_ns` after a photon that finds the pixel armed, or after each re-arm under saturating light. The event follows the onset by `path_ns` and lasts `width_ns`, the quench comes `quench_ns` after the onset, and the pixel re-arms after the dead time t_fixed + K / (n_base + code). The model bench (`benches/model.py`) takes the parameters from block simulations at the corner it runs at: the DAC current at every code, fitted to a line i_lsb (n_base + code), and the pixel timer on five bench currents from 1.3 to 4.4 uA, fitted to t_fixed + Q / I, so that K = Q / i_lsb. It writes them into its run folder (`model_parameters.txt`, with the curve over every code in `model_curve.csv`), runs the model in Icarus, and compares its dead time at codes 0, 16 and 31 with the whole pixel, DAC and level_up shifters on transistors at the same corner. For the trimmed drift it repeats the block simulations at 27 C and 3.3 V with the corner's process, lets `trim_search` search on that model, and gives the dead time of the chosen code on the corner's own model.

| Parameter (CI run under Results, model bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| t_fixed | 4.59 ns | 5.83 ns | 4.75 ns | 3.83 ns |
| K | 810.4 ns | 789.3 ns | 772.5 ns | 815.2 ns |
| n_base | 13.16 | 13.10 | 13.17 | 13.22 |
| i_lsb | 0.1000 uA | 0.1001 uA | 0.1001 uA | 0.1000 uA |
| trigger_ns (saturating period less dead time) | 0.369 ns | 0.827 ns | 0.388 ns | 0.022 ns |
| quench_ns | 0.683 ns | 0.923 ns | 0.770 ns | 0.541 ns |
| path_ns (onset to event) | 1.350 ns | 1.944 ns | 1.580 ns | 1.003 ns |
| width_ns (event pulse) | 5.28 ns | 6.38 ns | 5.77 ns | 4.59 ns |

The model's largest error is at code 0, where the straight line puts the DAC current about 1.4% above the transistors' and the dead time that much short. The DAC's MSB step of about -0.55 LSB is the other part of it.

### Logic bench and flow

The logic bench (`benches/logic.py`) compiles two testbenches with Icarus. `tests/logic_tb.sv` runs trim_search around the model: searches over K and t_fixed spread by plus and minus 30%, each of which must land on a code whose window count is within one count as near 128 as that of the code nearest 40 ns, a step-by-step check of every window's count and trial decision (with one case built so that a window holds exactly 128 events), count mode up to saturation at 511, a host write during a search, while idle and on the clock edges where count mode opens and closes its gate, a start before done, a start in count mode, a start whose synchronised edge meets a host write, and a reset in every state. `tests/logic_reset_tb.sv` holds every input unknown during reset and fails on any output bit that is unknown after it. The RTL's own testbench (`tests/trim_search_tb.sv`, `make test-logic`) stays as it was, with its listed miss.

`flow/run.sh` runs the stock OpenROAD flow of `$FLOW_HOME` on `rtl/trim_search.sv` (platform ihp-sg13g2, `flow/config.mk`, `flow/constraint.sdc`) into a folder given to it: Yosys with read_slang, a 175 um square die, timing repaired at the slow and fast corners, and detailed routing. The SDC declares the 25 MHz `clk` and the event counter's own clock `event` at 20 ns (the shortest dead time), the two as asynchronous clock groups, and a 5% derate on cells and nets. The flow bench (`benches/flow.py`) runs it in its run folder, times the routed design with OpenSTA on one corner's Liberty at a time with the platform's extraction rules, and reads the violations left by the last pass of the detailed router.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project.

| Fault | Patch | Configuration | Must fail |
|---|---|---|---|
| DAC bit 4 drawn with the width of bit 3 | `dac_msb_half.patch` | `signoff/gannet_quench.toml` | range_short, and model_agreement (a second entry) |
| interlock inverter on the quench gate sized the wrong way round, in the schematic and the layout | `interlock_inverted.patch` | `signoff/gannet_quench.toml` | quench_reset_overlap |
| search keeps a trial bit at exactly 128 | `keep_at_target.patch` | `signoff/gannet_quench.toml` | logic_bench |
| hold net's Metal4 riser left out | `hold_riser.patch` | `signoff/pixel.toml` | LVS |
| DAC bit 4 drawn with the width of bit 3, in the schematic and the layout, rebuilt by `make layout` | `dac_msb_half.patch` | `signoff/holdoff_dac.toml` | dac_step_min |

## Benches

Each bench is a plain ngspice deck in `benches/`, except `trim` and `model`, which are Python scripts around decks, and `logic` and `flow`, which are Python scripts around Icarus and the OpenROAD flow. The CPU time is one core's user time for one run at tt, measured with `/usr/bin/time` around `signoff sim` on the commit of the CI run under Results (for dac_steps, on the commit that added it).

| Bench | Contents | Runs in CI | CPU time a run |
|---|---|---|---|
| quench | pixel, DAC, bus, receiver; an isolated photon, then 13 saturating cycles | 4 corners | 0.3 min |
| deadtime | pixel, DAC, level_up; isolated photons at code 0 and code 31 | 4 corners | 0.2 min |
| supply_step | dead time at code 10 with a 100 mV step of vdd 20 ns into the ramp, both signs | tt, ss_cold | 0.25 min |
| column | eight pixels on their shared bus, each fired in turn while selected | 5 samples at each of 4 corners | 1.4 min |
| supply | pixel, DAC, shifters and line pull-ups at code 10, 20 laser periods | tt | 0.6 min |
| calibrate | the search replayed on the transistors: six trial codes, each a short saturating run, then an isolated photon at the chosen code | 8 samples at tt | 1.05 min |
| trim | whole circuit with trim_search in co-simulation: the search, two isolated photons, 32 laser pulses | 4 corners | 17.3 min |
| model | DAC at every code and the pixel timer on five bench currents, fitted into the model; the model in Icarus against transistor dead times at codes 0, 16 and 31; the model's search at 27 C and 3.3 V | 4 corners | 0.7 min at tt, 1.2 min at the others |
| logic | trim_search around the model in Icarus, and the reset test | once | 0.03 min |
| flow | stock OpenROAD flow of trim_search, OpenSTA at the slow and fast corners | once | 2.2 min |
| reset_photon (`signoff/pixel_cases.toml`) | photons swept through the reset, SPAD firing at any sustainable excess bias | 4 corners | 0.8 min |
| pixel_quench (`signoff/pixel.toml`) | the pixel alone on a fixed hold-off current, with DRC, LVS, extraction and a planted layout fault | 3 corners | 0.07 min |
| dac_steps (`signoff/holdoff_dac.toml`) | the drawn DAC alone at every code, with DRC, LVS, extraction and a planted fault in schematic and layout | 3 corners | 0.17 min |
| shifter_delay (`signoff/shifters.toml`) | both drawn level shifters alone, level_up into the DAC's bit-4 input and level_down on a 3 ns bus event, with DRC, LVS and extraction | 3 corners | 0.02 min |

The whole `.ci/run` in a clean clone of a8e4679, timed with `/usr/bin/time -v` with an empty HOME on this 8-core machine, took 150.9 CPU-minutes of user time and 1.4 of system time (152.3 in all) and 31.4 minutes of wall time. That is over the 150 CPU-minutes that a 2-core CI machine allows, and `signoff/pending` keeps it open. The CPU times a run in the table above were measured on an earlier commit on a quiet machine, and with eight runs side by side the same runs take about a third longer in CPU time (a trim run at tt took 1375 CPU-seconds with the old trim deck and 1100 with the new one when run together with other benches, against 17.6 CPU-minutes for the old deck alone).

`doc/cpu.rst` breaks a CI run down bench by bench, gives each whole-circuit bench's time points, Newton iterations and CPU time with each block as schematic or extracted, and projects a run with every block extracted and eight DACs in the column at about 236 CPU-minutes.

Every bench runs with gear integration, reltol 1e-4, KLU, a 0.25 ns step cap and xtrtol 12 (the circuits with the SPAD model's XSPICE parts would otherwise run with a trtol of 1), and with a 1 Tohm shunt on every node for the resistor bodies that the extraction leaves without a DC path. The deadtime, supply_step and calibrate benches instead set xtrtol 3 and run without the cap, which saves them a quarter to two fifths of their CPU time (`doc/cpu.rst`). The trim bench alone takes a chgtol of 2e-14 and clock edges of 1 ns, which hold its dead times within 0.02 ns at every corner and save about a sixth of its Newton iterations. The attempts that led there are in `doc/failures.rst`.

The calibrate bench takes each trial code through the five level_up shifters from 1.2 V sources through 1 kohm, runs the power-up and four saturating avalanches, and takes the count that a window of 128 cycles of the 25 MHz clock would hold (5120 ns over the settled period, to the nearest whole event). It keeps a trial bit while the count is below 128, and in a sixth step keeps whichever of c and c + 1 has the count nearer 128, the lower on a tie, as trim_search does. Without mismatch at tt, calibrate and trim pick the same code:

| Bench (tt, no mismatch, extracted pixel) | Code | Saturating period | Dead time |
|---|---|---|---|
| calibrate (`signoff sim signoff/gannet_quench.toml calibrate --corner tt --samples 0`) | 10 | 40.21 ns | 39.86 ns |
| trim (`signoff sim signoff/gannet_quench.toml trim --corner tt`) | 10 | 40.20 ns | 39.87 ns |

The saturating period is 0.33 to 0.35 ns longer than the isolated dead time, so the search lands that much below 40 ns.

A supply step moves the dead time by 4.0 ps/mV at tt and 3.1 ps/mV at ss_cold (`supply_step` bench, extracted pixel, larger of both signs): a 100 mV step with a 1 ns edge in mid-ramp moves it by 1.01% and 0.82%.

The SPAD is a bench element (`benches/spad.sp`): breakdown 10 V, excess bias 2.5 V from a 12.5 V supply through 50 ohm and 10 pF, 60 fF, 500 ohm, 100 ps build-up, 100 uA latching current, triggered by a photon only at 2.25 V of excess bias or more, and counting its own avalanches. The `reset_photon` bench lowers only the trigger level, so that photons during the reset can fire it. Light pulses from repeated sources are 200 ps wide (100 ps in the reset sweep).

`trim.miscounts` adds, for every search window, the absolute difference between the logic's count and the avalanches that the SPAD model recorded in the same window (shifted by the measured path delay), and for the 32-pulse laser train both the difference between the pulses sent and the avalanches recorded and the difference between the logic's count and the avalanches.

## Pixel layout

The pixel is drawn by `layout/pixel.py` with klayout.db and the kit's PCells, and `make layout` writes `build/gds/pixel.gds`, which is never committed. The cell is 32.0 um along the column and 34.85 um along the row (1115.2 um2), so that eight pixels abut into a column and their column tracks join.

The pixel script, like the other three layout scripts, takes its drawing primitives from `layout/primitives.py`: the layer table and rules, snapping, a MOS device and an rppd resistor from the kit's PCells with their pins, a wire, a via, a label and the spacing check. The module places and wires nothing, so each script keeps its own floor plan and routing.

![Pixel layout](doc/pixel_layout.png)

The picture is drawn from the GDS by `doc/plot_layout.py` (`make picture`), with the column running up the page. Along the right side lies the one-shot resistor, folded in three stripes. Four pairs of rows follow to the left, each an NMOS row and a PMOS row facing each other across a gap: the one-shot and output stage, the hold and arm latches with the reset timeout, the limiter pair with the sense inverter, break-before-make gates and quench, and the timer. The vss and vdd rails between the pairs lie over their substrate and well taps. The timer mirrors sit side by side with dummies at their outer ends. The timer capacitor, an NMOS of two fingers, closes the NMOS mirror's row in place of its second dummy and lies between the mirror and the threshold stage. The PMOS source faces the capacitor's first finger across the gap, so the tcap wire runs only over the second finger to the threshold stage.

| Port | Layer | Runs |
|---|---|---|
| vdd, vss | Metal1 rails, strapped on Metal4 near the cell ends | along the column, end to end |
| col, colline | Metal3 | along the column, end to end |
| sel, sel_n, rowline | Metal4 | along the row, side to side |
| anode, hbias | Metal3 | inside the cell |

The inner nets that the benches probe (sn, hold, qn, sw, tcap) are labelled on Metal3 too, so that they keep their names in an extracted netlist that does not match.

Each device is placed by its instance name from the table of sizes (`DEVICES`) and the floor plan (`PAIRS`), and each net's pins, Metal3 tracks and Metal4 riser are given in one entry of `NETS`. After a change to `cells/pixel.sp`, edit those tables, then run `make layout` and `signoff extract signoff/pixel.toml pixel`, which matches the layout in seconds. The script stops, and names the nets, when two wires of different nets come closer than their spacing.

`signoff run signoff/pixel.toml` checks the pixel alone on the extracted layout at tt, ss_hot and ff_cold. It holds the quench time of an isolated photon on a fixed hold-off current of 2.3 uA (`benches/pixel_quench.sp`) to the 1.5 ns of the specification, and plants a layout fault that LVS must catch.

| Figure (extracted, `signoff run signoff/pixel.toml` in the CI run under Results) | Value |
|---|---|
| DRC | no violation |
| LVS | 75 devices and 9 ports match |
| Area | 1115.2 um2 |
| Wiring capacitance | 135.6 fF |
| Wiring on tcap | 7.4 fF |
| Wiring on col, of it to colline | 8.8 fF, 4.7 fF |
| Wiring on anode | 3.0 fF |
| Quench time, pixel alone | 0.54 to 0.93 ns (worst at ss_hot) |
| Planted fault (hold riser left out) | caught by LVS |

The wiring figures of single nets add every capacitance on the net in the extracted netlist that the run writes (`build/signoff/pixel/netlists/pixel.spice`), to vss and to other nets. The schematic carries no estimated wire loads, since the extraction gives the real ones. The one-shot resistor is drawn as three stripes of 21.51 um with two bends (`b=2`), which the kit's model counts as the same 66 um of body.

## Hold-off DAC layout

The hold-off DAC is drawn by `layout/holdoff_dac.py` with the primitives of `layout/primitives.py`, and `make layout` writes `build/gds/holdoff_dac.gds`. The cell is 71.17 um wide and 80.70 um high (5743.0 um2), within the 6,000 um2 that the DAC is allowed with its degeneration resistors. About two thirds of it is the resistor band in the middle.

![Hold-off DAC layout](doc/holdoff_dac_layout.png)

From the bottom, the cell holds a vdd rail, mirror rows A2 and A1, the resistor band, mirror rows B1 and B2, a second vdd rail, the output row of cascodes and dumps, the output channel, the five bit switches and the vss rail. The mirror rows and the band lie in one n-well, and a vdd spine at each side joins the two vdd rails.

### Mirror rows

The 54 mirror units (0.5 um by 3 um) are single fingers. Every group's sources go to its own resistor, so a diffusion holds the fingers of one group only: a pair sharing its drain, or a single finger. Neighbouring pieces' stripes are 1.69 um apart, on a grid of a quarter finger. Rows B1 and B2 are rows A1 and A2 turned about the centre of the array, so each group's fingers have their centroid at the centre, except for the two odd units: base's unpaired finger in A1 and bit 0's finger in B1. A dummy finger tied to vdd closes each end of each row.

| Row | Pieces, from the left (/1 a single finger) |
|---|---|
| B2 | bit4 base ref bit4 bit3 base bit4 |
| B1 | ref bit2 base bit0/1 bit3 bit1/1 bit4 ref/1 |
| A1 | ref/1 bit4 bit1/1 bit3 base/1 base bit2 ref |
| A2 | bit4 base bit3 bit4 ref base bit4 |

Each row's gates are joined by a poly bar on the side away from the band, contacted at the row's left end, so that the sources and drains run toward the band. The outer rows are shifted by one grid step against the inner ones and the B rows by 0.42 um against the A rows, so that the Metal2 stubs of all four rows pass each other on their way across the band.

### Resistor band

Each group's rppd is folded with its segments along the rows, at the kit's 0.5 um width and 0.18 um spacing. Every group but bit 4 is drawn as two equal pieces in series, one on each side of the band's centre, and the upper half of the band is the lower half mirrored, so each resistor's centroid lies on the band's centre line. Bit 4 sits alone in the centre, and a dummy segment tied to vdd closes each end of the band.

| Group | l (um) | b | Pieces | Length in the model (um) |
|---|---|---|---|---|
| ref | 59.705 | 3 | 2 + 2 segments | 241.00 |
| base | 45.80 | 3 | 2 + 2 | 185.38 |
| bit0 | 59.535 | 39 | 20 + 20 | 2409.75 |
| bit1 | 59.555 | 19 | 10 + 10 | 1204.91 |
| bit2 | 59.595 | 9 | 5 + 5 | 602.49 |
| bit3 | 49.60 | 5 | 3 + 3 | 301.24 |
| bit4 | 37.115 | 3 | 4 | 150.64 |

The schematic's resistors carry the same l and b, and each length in the model, (b + 1) l + 0.727 um b, is within 0.006% of the one that the DAC was sized with. The two pieces of a group are joined by a jumper on a Metal2 lane at one side of the band. A piece's heads stand just beyond its salicide block, so the pieces are drawn with their heads on opposite sides at every boundary, and each piece steps toward its neighbour's head until the neighbour's block ends at or before its own. The shorter pieces of base and bit 4 therefore sit 7.0 um and 6.0 um to one side of the centre. The script prints each group's centroid as it runs.

### Wiring

The wiring runs over the band. Each row's stubs rise on Metal2 to Metal3 tracks: the drains and the gate on tracks near the band's edge on the row's side, two tracks apart with a vdd shield beside the gate track, and the sources on one track for each group, which starts at the group's source head. The drains of both edges are joined and taken up to their cascodes on Metal4, as is the gate, which also picks up every row's gate contact.

Each bit's cascode and dump sit side by side in the output row, and the bit's switch stands above the cascode's drain, so obit runs straight up on Metal2 and each bit line stays in its own slice. The output channel holds, from the output row up, the gate, iref, a vdd shield, a vss shield, the bit lines, a vss shield and iout. The n-well runs under the channel as far as the vdd shield. The cascodes' gate contacts stand left of their sources, away from the drains.

| Port | Layer | Runs |
|---|---|---|
| vdd | Metal1 rails across the bottom and under the output row, joined by Metal1 spines at both sides | across the cell |
| vss | Metal1 rail across the top | across the cell |
| iref, iout | Metal3 tracks of the output channel | inside the cell |
| b0 to b4 | Metal3, each bit's piece of the bit-line track | inside the cell |

After a change to the mirror groups or the resistors, edit `GROUPS`, `ROWS` and `RESISTORS`, and give the schematic's resistors the same l and b. The script checks the fingers and segments against the tables and stops if they differ. Then run `make layout` and `signoff extract signoff/holdoff_dac.toml holdoff_dac`, which matches the layout in seconds. As in the other scripts, the script stops, and names the nets, when two wires of different nets come closer than their spacing.

### Sign-off alone

`signoff run signoff/holdoff_dac.toml` checks the DAC alone on the extracted layout at tt, ss_hot and ff_cold. Its one row holds the smallest current step between adjacent codes to at least half the mean step from code 0 to code 31 (`benches/dac_steps.sp`). The codes come from {vdd} sources through 1 kohm and 5 fF with 100 ps edges, the reference from 1 uA with 1 Gohm and 50 fF, and iout drives a copy of the pixel's hbias diode. As in the model bench, the even codes come first and then the odd codes, 100 ns each, so that bit 0 switches only once.

| Figure (extracted, `signoff run signoff/holdoff_dac.toml`) | Value |
|---|---|
| DRC | no violation |
| LVS | match; the extracted netlist holds 95 devices (75 PMOS, 5 NMOS, 15 rppd pieces, with the dummies) |
| Area | 5743.0 um2 |
| Wiring capacitance | 725.1 fF in all |
| Smallest step between adjacent codes | 0.962 LSB at tt, 0.953 at ss_hot, 0.959 at ff_cold |
| Planted fault (bit 4 at the width of bit 3, schematic and layout) | caught by dac_step_min, -3.70 to -3.61 LSB |

### In the whole circuit

The models configuration, `signoff/gannet_quench.toml`, still simulates the DAC's schematic. A copy of it under `build/` gives holdoff_dac its layout and `parasitics = "c"`, as the pixel has. The table compares both at tt with the extracted pixel and the shifters' schematics (`signoff sim CONFIG BENCH --corner tt`, each under `/usr/bin/time`, on a machine shared with other runs).

| Bench at tt | Schematic DAC | Drawn DAC, extracted |
|---|---|---|
| deadtime, code 0 and code 31 | 66.773 ns, 22.892 ns | 66.750 ns, 22.904 ns |
| quench, quench time, peak current and reset overlap | 0.684 ns, 1.664 mA, 0 ps | 0.684 ns, 1.664 mA, 0 ps |
| supply_step, dead time at code 10 with no step | 39.868 ns | 39.866 ns |
| supply_step, after a 100 mV rise and after a 100 mV drop | 39.707 ns, 40.259 ns | 39.516 ns, 40.527 ns |
| supply_step, larger shift (row supply_step_shift, at most 2%) | 0.98% | 1.66% (1.58% at ss_cold) |
| user CPU time of deadtime, quench and supply_step | 48.9 s | 71.0 s |
| model, LSB current and base units | 0.10009 uA, 13.006 | 0.09999 uA, 13.021 |
| model, K and t_fixed | 810.07 ns, 4.587 ns | 810.84 ns, 4.587 ns |
| model, transistor dead time at codes 0, 16 and 31 | 66.774, 32.559, 22.893 ns | 66.772, 32.571, 22.906 ns |
| model, model dead time at codes 0, 16 and 31 | 66.873, 32.515, 22.995 ns | 66.859, 32.527, 23.006 ns |
| model, worst error of the model (row model_agreement) | 0.446% | 0.437% |
| model, DAC current still moving (row dac_settled, at most 0.05 LSB) | 0.0006 LSB | 0.0044 LSB |
| model, trim code, trimmed dead time and drift | 10, 39.799 ns, 0.50% | 10, 39.809 ns, 0.48% |
| user CPU time of the model bench | 42.7 s | 58.3 s |

With the drawn DAC both of the project's own DAC rows are met at tt. The extra 0.68% of supply-step shift over the schematic comes partly from wiring: in copies of the extraction without them (`extracted` key, outside CI), leaving out the 3.0 fF between the gate and the substrate gives 1.57%, and leaving out the 5.9 fF between iout or obit and the nets that follow vdd gives 1.48%. All of the gate's wiring lies over the n-well, so that capacitance most likely stands for fringe fields that end on the well, and the first part is pessimistic. Apart from supply_step at ss_cold, the other corners and the mismatch samples were not run with the drawn DAC.

## Level shifter layouts

The two level shifters are drawn by `layout/level_up.py` and `layout/level_down.py` in the same way as the pixel and with the same primitives, and `make layout` writes `build/gds/level_up.gds` and `build/gds/level_down.gds`. level_up is 10.09 um wide and 9.24 um high (93.2 um2), and level_down is 8.17 um by 7.24 um (59.2 um2).

![level_up layout](doc/level_up_layout.png) ![level_down layout](doc/level_down_layout.png)

Each cell has an NMOS row on a vss rail along the bottom and a PMOS row under the top rail, facing each other across a gap in which the signal nets run on Metal3 tracks. Along the rows, each cell is split into a thin-oxide part and a thick-oxide part, and ThickGateOx covers the thick-oxide part from the bottom of the cell to the top and nothing else. The sg13_lv devices keep at least 0.27 um from its edge (TGO.b), and the sg13_hv devices lie inside it by at least the margins that their PCells draw (0.27 um for the NMOS, 0.62 um for the PMOS). The substrate tap under the vss rail is split at the oxide edge and ends 0.4 um from it on each side, because a tap across the edge breaks TGO.a. The thin-oxide gates are contacted over their source stripe, so that the contact keeps a wire pitch from the drain.

In level_up, the input inverter is on the left and the pull-downs, the latch and the output buffer are on the right, with each pull-down drawn as two fingers of 2 um. Its two PMOS groups sit in wells of different nets, the vddl well on the left and the vdd well on the right, each under its own rail with its own tap, and the wells are 1.8 um apart (NW.b1). The vddl well is too narrow for the DRC deck to generate an n-buried layer under it, and its tap ends 0.7 um from the side that faces the vdd well, so that the tap's own buried layer keeps 2.2 um from the vdd well (NBL.d) and 3.2 um from the buried layer generated under it (NBL.c). These spacings set the cell's width.

In level_down, the bus inverter and the keeper are on the left and the logic driver is on the right. Both PMOS devices are on vddl, so one well runs under the whole vddl rail across the oxide edge, with its tap in the thick-oxide part. The keeper is drawn with its drain stripe first, so that its drain (a) lies next to the bus inverter.

| Port | level_up | level_down |
|---|---|---|
| a | Metal3 track in the gap, left part | Metal3 track in the gap, left part |
| y | Metal3 track in the gap, right part | Metal3 track in the gap, right part |
| vss | Metal1 rail along the bottom, end to end | Metal1 rail along the bottom, end to end |
| vddl | Metal1 rail over the left well | Metal1 rail along the top, end to end |
| vdd | Metal1 rail over the right well | no port |

After a change to `cells/level_up.sp` or `cells/level_down.sp`, edit the script's tables of sizes (`DEVICES`), zones (`ZONES`) and nets (`NETS`), then run `make layout` and `signoff extract signoff/shifters.toml`, which matches both layouts in seconds. As in the other scripts, a net's `at` is its Metal3 track in steps of 0.5 um from the middle of the gap. A net whose stubs start in the NMOS row must run on a lower track than a net whose stubs start in the PMOS row within a wire pitch of them, or the script stops on its spacing check.

`signoff run signoff/shifters.toml` checks both cells alone on the extracted layouts at tt, ss_hot and ff_cold (`benches/shifter_delay.sp`). level_up is driven from a vddl source through 1 kohm with 100 ps edges into the inputs of the DAC's bit 4 (its switch and its dump PMOS, which steer the bit's 1.6 uA), the 9.7 fF of the drawn DAC's b4 wiring, and 5 fF for the wire between the two cells. level_down receives a 3 ns event from a pixel's output inverter, fed through 1 kohm, through the pixel's transmission gate onto a bus of 70 fF, and drives a logic inverter and 10 fF. Each row holds the slower of the two edges to 2.5 ns, which is about 50% above the schematic's figure at ss_hot, its slowest corner.

| Figure (extracted, `signoff run signoff/shifters.toml`) | level_up | level_down |
|---|---|---|
| DRC | no violation | no violation |
| LVS | 8 devices and 5 ports match | 5 devices and 5 ports match |
| Area | 93.2 um2 | 59.2 um2 |
| Wiring capacitance | 9.0 fF in all, 3.5 fF of it on n1 | 5.3 fF in all |

| Delay in ns (extracted, schematic in parentheses) | tt | ss_hot | ff_cold |
|---|---|---|---|
| level_up, rising | 0.29 (0.29) | 0.51 (0.51) | 0.19 (0.19) |
| level_up, falling (row level_up_delay) | 1.18 (1.08) | 1.83 (1.67) | 0.81 (0.75) |
| level_down, rising | 0.30 (0.30) | 0.49 (0.48) | 0.19 (0.19) |
| level_down, falling (row level_down_delay) | 1.03 (1.04) | 1.62 (1.62) | 0.69 (0.70) |

The table was taken while bit 4 still carried an 8 um by 1.1 um charge-return dummy. On the steered DAC's lighter input, the same bench gives level_up falling edges of 1.12, 1.73 and 0.77 ns at tt, ss_hot and ff_cold (extracted, `signoff sim signoff/shifters.toml shifter_delay --corner tt,ss_hot,ff_cold`). Both falling edges are slow by design: level_up's n1 rises only through the weak latch PMOS (0.3 um by 1 um), and level_down's input PMOS has only vddl of gate drive. With the drawn wiring, 3.5 fF of it on n1, level_up's falling edge is 8 to 10% slower. The schematic figures come from `signoff sim signoff/shifters.toml shifter_delay --corner tt,ss_hot,ff_cold --schematic`.

The models configuration, `signoff/gannet_quench.toml`, keeps the shifters' schematics. With a copy that gives both shifters their layouts and `parasitics = "c"`, the whole circuit gives the same figures at tt (`signoff sim CONFIG deadtime quench column supply --corner tt`, one simulation at a time, on the commit that drew the shifters, with the DAC's schematic still holding its resistors):

| Bench at tt, extracted pixel, schematic DAC | Schematic shifters | Drawn shifters, extracted |
|---|---|---|
| deadtime, code 0 and code 31 | 66.754 ns, 22.882 ns | 66.754 ns, 22.882 ns |
| quench, quench time and peak current | 0.684 ns, 1.664 mA | 0.684 ns, 1.664 mA |
| column, delay spread over 5 samples | 6.4 to 14.9 ps | 5.8 to 15.0 ps |
| column, fastest delay | 1.321 to 1.325 ns | 1.325 to 1.331 ns |
| column, narrowest event | 5.119 to 5.214 ns | 5.089 to 5.179 ns |
| supply, current at 20 Mcounts/s | 69.77 uA | 69.78 uA |
| CPU time of the four benches | 503.5 s | 527.6 s |

The code reaches the DAC before each measurement, so the drawn level_up cannot move the dead times, and the quench bench measures at the anode, ahead of level_down. The column's event is about 30 ps narrower and 5 ps later through the drawn level_down, and the run takes 4.8% more CPU time, nearly all of it in the column bench (431 s against 454 s). A whole CI run with the drawn shifters in the models configuration took 157.5 CPU-minutes, over the 150 that CI allows, so they stay schematics there (`signoff/pending`).

## Design notes

`doc/holdoff_dac.rst` is the user guide of the hold-off DAC: its design, the degeneration, gm R, compliance and the mismatch study (`make dac_mismatch`). `doc/cpu_pex.rst` describes the DAC's extraction with each group's fingers merged into one device, which `make layout` writes and `signoff/holdoff_dac.toml` simulates, and its CPU time in the whole-circuit benches. `doc/design_review.rst` keeps the faults found in the plan, how each is covered, and the changes made to the plan during the first cut. `doc/failures.rst` keeps the design failures met on the way, with their causes and fixes. `doc/cpu.rst` explains where the CI time goes.
