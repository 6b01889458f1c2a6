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
 holdoff_dac (cascoded PMOS, rppd) <- iref 1 uA          level_down (3.3 V to 1.2 V)
       ^ b4..b0 (3.3 V)                                         | event
 level_up x5 (1.2 V to 3.3 V)                                   v
       ^ code[4:0]  <------------------ trim_search (1.2 V, 25 MHz clk) <- start
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads, simulated in ngspice with the kit's models; nothing is drawn or extracted yet, and there is no model yet. The runs are `signoff run signoff/gannet_quench.toml` and `signoff run signoff/pixel_cases.toml` on this commit, at the four locked corners (tt; ss at 3.0 V and 85 C; ss at 3.0 V and -20 C; ff at 3.6 V and -20 C).

RESULTS_TABLE

Rows that the specification holds on extracted layout are met here on the schematic only. What is still open, with its best figure and reason, is in `signoff/pending`, which `make check` prints at its end.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Yosys and `signoff`. Then:

```
make          # builds the trim logic and runs every bench at the typical corner
make check    # runs the project's own tests, signoff on every configuration, and prints signoff/pending
```

`signoff` is the project's sign-off tool and is required. A run is signed off only when its last line reads `SIGNOFF PASS`; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Blocks

| Block | File | Ports |
|---|---|---|
| pixel | `cells/pixel.sp` | anode, hbias, sel, sel_n, col, rowline, colline, vdd, vss |
| holdoff_dac | `cells/holdoff_dac.sp` | iref, b0 to b4, iout, vdd, vss |
| level_up | `cells/level_up.sp` | a, y, vddl, vdd, vss |
| level_down | `cells/level_down.sp` | a, y, vddl, vdd, vss |
| column of eight | `cells/column.sp` (a level above, included by the column bench) | anode0 to 7, hbias0 to 7, sel0 to 7, sel_n0 to 7, row0 to 7, colline, event, vddl, vdd, vss |
| trim_search | `rtl/trim_search.sv` | clk, rst_n, start, event, count_en, code[4:0], done, count[8:0] |

The pixel's dead time is t_fixed + K / (13 + code), with K near 820 ns and t_fixed near 3.9 ns at tt. The DAC gives 0.1 uA a code step on a base of 13 units, mirrored from the 1 uA reference. Power-up order is 3.3 V, then 1.2 V, then the SPAD bias, which is removed first.

## Benches

| Bench | Contents | Runs | CPU time a run |
|---|---|---|---|
BENCH_TABLE

The SPAD is a bench element (`benches/spad.sp`): breakdown 10 V, excess bias 2.5 V from a 12.5 V supply through 50 ohm and 10 pF, 60 fF, 500 ohm, 100 ps build-up, 100 uA latching current, triggered by a photon only at 2.25 V of excess bias or more, and counting its own avalanches. The `reset_photon` bench lowers only the trigger level, so that photons during the reset can fire it. Light pulses from repeated sources are 200 ps wide (100 ps in the reset sweep).

`trim.miscounts` adds, for every search window, the absolute difference between the logic's count and the avalanches that the SPAD model recorded in the same window (shifted by the measured path delay), and for the 32-pulse laser train both the difference between the pulses sent and the avalanches recorded and the difference between the logic's count and the avalanches.

## Pixel layout

The pixel is drawn by `layout/pixel.py` with klayout.db and the kit's PCells, and `make layout` writes `build/gds/pixel.gds`, which is never committed. The cell is 32.0 um along the column and 34.85 um along the row (1115.2 um2), so that eight pixels abut into a column and their column tracks join.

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

| Figure (extracted, `signoff run signoff/pixel.toml -j 2` on this commit) | Value |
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

## Design notes

`doc/design_review.rst` keeps the faults found in the plan, how each is covered, and the changes made to the plan during the first cut. `doc/failures.rst` keeps the design failures met on the way, with their causes and fixes.
