# gannet-quench

gannet-quench is an active quench and reset front end for single-photon avalanche diodes, delivered as a hard macro on IHP SG13G2 for the photon-counting tile of a time-of-flight PET detector. Each pixel quenches its SPAD within about a nanosecond, holds it off for a dead time that is trimmed in production to 40 ns, so that it recovers inside one 50 ns period of the tile's 20 MHz laser calibration, and puts an event pulse of about 5 ns on its column bus. The circuits are hand-written SPICE on the kit's 3.3 V devices, and the trim search is synthesisable SystemVerilog.

```
                12.5 V SPAD bias
                      |
                    SPAD (bench model)
                      | anode
 +--------------------+-------------------------------- pixel -----------------+
 | switch + rppd limiter (also the reset)   sense inverter (trip 1.1 to 1.2 V) |
 | hold latch -> break-before-make -> quench pull-up          arm latch        |
 | hold-off timer: hbias mirror -> PMOS source -> MOS capacitor -> threshold   |
 | reset timeout (0.35 to 0.55 ns) -> stall gate                               |
 | one-shot (4.5 to 6.4 ns) -> output inverter -> transmission gate -> col     |
 |                      -> row and column pull-downs                           |
 +-----^-------------------------------------------------------|---------------+
       | hbias (1.3 to 4.4 uA)                                  | col bus, 8 pixels
 holdoff_dac (cascoded PMOS, rppd)  <- iref 1 uA        level_down (3.3 V to 1.2 V)
       ^ b4..b0 (3.3 V)                                         | event
 level_up x5 (1.2 V to 3.3 V)                                   v
       ^ code[4:0]  <------------------ trim_search (1.2 V, 25 MHz clk) <- start
```

## Results

Every figure below comes from one run of `.ci/run` (which calls `make check`) in a clean clone of commit 555d7b0 with a copy of the shared specification beside it. Later commits change only documents, comments, the line numbers of a planted fault and a printed figure of the reset_photon bench. Every whole-circuit bench simulates the four drawn blocks extracted: the pixel, the hold-off DAC (with each group's fingers merged into one device, `doc/cpu_pex.rst`) and both level shifters. The corners are the four of the specification (tt; ss at 3.0 V and 85 C; ss at 3.0 V and -20 C; ff at 3.6 V and -20 C). Every configuration in `signoff/` ends in SIGNOFF PASS, and all six planted faults are caught.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| quench_time | at most 1.5 ns | 0.911 ns | ss_hot | quench |
| peak_current | at most 3.5 mA | 1.730 mA | ff_cold | quench |
| range_long | at least 60 ns | 64.33 ns | ss_cold | deadtime |
| range_short | at most 25 ns | 23.89 ns | ss_hot | deadtime |
| trimmed_deadtime | 37.6 to 42.4 ns | 39.00 ns (39.00 to 40.35 ns, codes 9 to 12) | tt, 8 mismatch samples | calibrate |
| delay_spread | at most 100 ps | 27.2 ps | ss_hot, 5 mismatch samples a corner | column, eight pixels on eight DACs |
| supply_current | at most 100 uA | 70.4 uA | tt | supply |
| function_typical, function_corners | 0 counts | 0 at every corner | all four | trim |
| model_agreement | at most 5% | 0.46% | ff_cold | model |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus | logic |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 16.76 ns, 0.290 ns | slow Liberty, 5% derate | flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 18.65 ns, 0.123 ns | fast Liberty, 5% derate | flow |
| flow_violations | 0 | 0 | routed trim logic | flow |
| trimmed_drift (stretch) | at most 10% | 7.06% | ss_cold, on the model | model |
| delay_spread_stretch (stretch) | at most 60 ps | 27.2 ps | ss_hot | column |
| quench_reset_overlap (own) | 0 ps | 0 ps | all four | quench |
| supply_step_shift (own, stretch) | at most 2% | 1.68% | tt (1.61% at ss_cold) | supply_step |
| dac_settled (own) | at most 0.05 LSB | 0.0079 LSB | ss_hot | model |
| trimmed_deadtime_search (own) | 37.6 to 42.4 ns | 40.04 ns, code 10 | tt | trim |
| reset_photon_counted, reset_photon_peak (own) | 0 counts, at most 3.5 mA | 0, 1.728 mA | all four | reset_photon (`signoff/pixel_cases.toml`) |
| reset_photon_quench (own) | at most 1.5 ns | 1.166 ns | ss_hot | reset_photon |
| balance_margin (own) | at least 0.4 V | 0.782 V | ff_cold | reset_photon |
| trimmed_deadtime_any (own) | 37.6 to 42.4 ns | 38.78 ns (38.78 to 39.90 ns, codes 10 to 12) | tt, 8 mismatch samples | calibrate_any (`signoff/pixel_cases.toml`) |
| pixel_quench_time (own) | at most 1.5 ns | 0.909 ns | ss_hot | pixel alone (`signoff/pixel.toml`) |
| dac_step_min (own) | at least 0.5 LSB | 0.953 LSB | ss_hot | DAC alone (`signoff/holdoff_dac.toml`) |
| level_up_delay, level_down_delay (own) | at most 2.5 ns | 1.65 ns, 1.60 ns | ss_hot | shifters alone (`signoff/shifters.toml`) |

The trim search picks code 10 at tt (40.04 ns), 11 at ss_hot (39.00 ns), 9 at ss_cold (40.12 ns) and 10 at ff_cold (39.44 ns), and counts all 32 laser pulses everywhere. A photon that fires the SPAD in the reset is quenched by the stall gate within 1.17 ns of its onset at every corner (1.14 ns at the crossings, `doc/crossings.rst`). The reset timeout runs out 0.35 to 0.55 ns after the switch closes, when a normal reset has the anode at 0.64 to 0.78 V, well below the stall gate's 1.3 to 1.6 V trip (quench bench). The DAC is 5,743 um2 with its rppd degeneration, gm R of the unit is 1.05 at ss_hot, and the sigma of its worst code step is 0.084 LSB against 0.208 LSB without the resistors (`make dac_mismatch`, schematic, `doc/holdoff_dac.rst`).

The whole `.ci/run` of 555d7b0 took 384.1 CPU-minutes (22,890 s user and 154 s system, `/usr/bin/time` in a clean clone with an empty HOME) and 75.4 minutes on this 8-core machine. That is far over the 150 CPU-minutes in which a 2-core CI machine would finish within CI's 120 minutes, so the run stays open in `signoff/pending`. The four trim runs and the twenty column runs take most of it (`doc/benches.rst`).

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
| column of eight | `cells/column.sp` (a level above, included by the column bench) | anode0 to 7, iref0 to 7, b0 to b4, sel0 to 7, sel_n0 to 7, row0 to 7, colline, event, vddl, vdd, vss |
| trim_search | `rtl/trim_search.sv` | clk, rst_n, start, event, count_en, host_we, host_code[4:0], code[4:0], done, count[8:0] |
| pixel timing model | `model/pixel_model.sv` | t_fixed_ns, k_ns, n_base, trigger_ns, quench_ns, path_ns, width_ns, code[4:0], photon, saturate, avalanche, quenched, event, armed |

The pixel, the DAC and both level shifters are drawn (`layout/`), and every whole-circuit bench simulates all four extracted. The DAC gives 0.1 uA a code step on a base of 13 units, mirrored from the 1 uA reference with rppd source degeneration, and steers each bit to the pixel or to ground. Power-up order is 3.3 V, then 1.2 V, then the SPAD bias, which is removed first.

## Documents

| Page | Contents |
|---|---|
| `doc/datasheet.rst` | pins, operating range, the production trim procedure and the main curves |
| `doc/holdoff_dac.rst` | the hold-off DAC: degeneration, gm R, compliance and the mismatch study (`make dac_mismatch`) |
| `doc/layout.rst` | the four layouts, their floor plans, sign-off alone and pictures |
| `doc/model.rst` | the timing model and its parameters, the logic bench, the flow and the planted faults |
| `doc/benches.rst` | every bench, its settings and its CPU time |
| `doc/cpu.rst`, `doc/cpu_pex.rst` | where the CI time goes, and the DAC's extraction with merged fingers |
| `doc/crossings.rst` | block benches at the crossings of the supply and temperature ranges |
| `doc/design_review.rst` | faults found in the plan and in the built macro, and how each is covered |
| `doc/failures.rst` | design failures met on the way, with their causes and fixes |
