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
 holdoff_dac (cascoded PMOS, rppd)  <- iref 1 uA        level_down (3.3 V to 1.2 V)
       ^ b4..b0 (3.3 V)                                         | event
 level_up x5 (1.2 V to 3.3 V)                                   v
       ^ code[4:0]  <------------------ trim_search (1.2 V, 25 MHz clk) <- start
```

## Results

RESULTS_PLACEHOLDER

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
