Design failures
===============

Each failure met while building the design, with its cause and its fix.
Figures are from the benches at the typical corner unless a corner is named.
Entries up to the trim bench's CPU budget are on the schematic, the drawn
pixel's entries come from its own DRC, LVS and extraction, and each later
entry names its view.

Slow quench from a loaded hold latch
   The first pixel took 1.54 ns from onset to quench. The hold latch drove
   nine gates and the one-shot resistor, and its set path ran through a
   separate NOR. The latch is now set in one OAI gate, its output drives only
   the switch gate, the hb NAND and an inverter, and the other loads hang on
   a buffered copy. Quench time fell to 0.6 to 1.0 ns over the corners.

Saturating period longer than the dead time
   Under saturating light the anode stays below the sense trip for only about
   0.25 ns, too short for the weak pull-up of the NMOS-heavy sense inverter to
   set the arm latch. The pixel then waited for the reset timeout, and each
   saturating cycle was 1 to 2.5 ns longer than an isolated dead time. The
   arm latch's set path was widened, and later the sense PMOS was doubled.
   The static trip is now 1.12 to 1.18 V over the corners, 0.83 V or more
   below the balance.

Timer mirror disturbed by the threshold load
   A current-source load mirrored from the timer, as wide as the timer's own
   PMOS, moved its channel charge onto the mirror gate each time the
   threshold node swung. The next ramp then started 1 ns late. The load is
   now a fixed long-channel PMOS with its gate at ground, which also makes
   the trip independent of the code.

Dead time not in proportion to 1/(13 + code)
   With a slow threshold stage and a code-dependent trip, the dead time had
   a fixed part of 8 ns, and code 0 gave 53.5 ns against the 60 ns of
   range_long. The threshold stage now has a wide NMOS, a fixed pull-up and
   a high-trip second stage, and the reset path was widened. The fixed part is about 5 ns. The base was cut from 14 to 13
   units, so code 0 gives 62 to 70 ns and code 31 gives 21 to 24 ns over the
   corners.

Threshold stage latched at ss_hot
   A regenerative feedback NMOS, added to sharpen the threshold stage, held
   the threshold node at 1.8 V against its reset PMOS at ss_hot, and the
   pixel never re-armed. The feedback was put in series with an NMOS that the
   arm latch turns off.

Threshold feedback stopped the simulator
   Over the 38 us of the trim bench the regenerative snap of that feedback
   stopped ngspice with "timestep too small" at ff_cold after 3.4 us. Three
   of eight mismatch samples at tt stopped as well, which was not traced
   further. Without the feedback the ff_cold deck ran past that point,
   and the code range kept its margins (code 0 at 63.8 ns or more, code 31
   at 24.0 ns or less), so the feedback was removed.

Quench held off after a reset timeout
   When the timeout ended a stuck reset, the quench waited until the timer
   capacitor had been emptied, because it followed hb, which the expired
   timer still held. For 0.6 ns the anode sat at 2.44 V and a SPAD allowed
   to fire at any excess bias fired twice for one event. The quench now
   follows the hold latch itself.

Node name clash
   A new inverter output reused the name of an internal node of the hold
   OAI, shorting the two, and every pixel stayed in hold after power-up.

Photons before the reference had settled
   The DAC's reference diode and its gate line charge from the 1 uA
   reference alone and settle in about 0.5 us. Photons at 200 ns found the
   pixel still in its power-up hold-off. Every bench on the DAC now starts
   its stimulus at 1 us.

Reference shunt taking reference current
   A 20 Mohm source impedance on the reference sink carried 4 to 9% of the
   1 uA, so every code's current was high. The sink now has 1 Gohm.

Narrow repeated laser pulses missed
   50 ps pulses from a repeated PULSE source were stepped over, and the
   supply bench saw 13 events in 20 laser periods. Repeated light pulses are
   now 200 ps wide (100 ps in the dense reset sweep), and single photons
   keep their PWL sources.

Timestep too small
   Runs stopped at random places with "timestep too small". Three causes were
   found: the sparse solver on the supply node (fixed with KLU), a kink in
   the SPAD model's current at zero excess bias (now a smooth softplus), and
   a PMOS accumulation capacitor with its well at ground as the timer
   capacitor (now an NMOS capacitor on vss). The benches run with gear
   integration, reltol 1e-4 and KLU. Looser tolerances are taken up under
   CI time below.

Trim bench far over its CPU budget
   One whole trim run (search, isolated photons, laser train, 38.5 us) took
   31.5 CPU-minutes at tt, against the 5 minutes that the plan allows it.
   About 600 time points a saturating cycle are spread over some 25 logic
   nodes that switch in turn, and every point evaluates about 180 devices.
   Grouping the DAC's units per bit cut the DAC from 113 to 36 devices and
   the quench bench by 30%. The attempts that followed are the entries
   below.

CI time, attempt 1: looser reltol
   On the schematic quench bench at tt (1.6 us, 13 saturating cycles) the kit's PSP
   devices took 19.2 s of the 22.3 s of analysis, at 46,235 Newton
   iterations and 10,113 accepted points, of which about 270 a cycle fall in
   the first 2 ns after the avalanche and 175 at the timer's expiry. reltol
   3e-4 and 5e-4 cut the iterations to 33,499 and 28,893 with the same
   quench time. reltol 1e-3, and trapezoidal integration at 1e-3, stopped
   with "timestep too small" at 1.33 us. With reltol 5e-4 for every deck the
   schematic trim bench took about 20 CPU-minutes at tt, and at ss_cold it stopped
   with "timestep too small" at 12.35 us, so reltol stays at 1e-4.

CI time, attempt 2: a digital clock and no count bridges
   The trim logic's count and done outputs drove dangling nodes through
   bridges whose edges added solver breakpoints at every event, so they now
   stay digital. On the schematic, a 25 MHz d_osc clock in place of the pulse source removed
   the 21% of time points that the clock's edges cost on a quench bench, but
   the solver's rejected steps at its edges turned the co-simulation's time
   back by 416 to 861 ps at tt, ss_hot and ff_cold, against the bench's
   bound of 100 ps. The clock stays an analog source.

CI time, attempt 3: trtol for a circuit with XSPICE parts
   ngspice sets trtol to 1 in a circuit with XSPICE parts ("Reducing trtol
   to 1 for xspice 'A' devices"), which is why a trtol option changed
   nothing. The control variable xtrtol sets it. A quench bench stretched to
   86 to 91 saturating cycles ran at the four corners on the extracted pixel. With xtrtol 7 or 5
   and the default maximum step of 1 ns it stopped at ss_cold, at 1.14 us
   and 0.24 us, each time where the timer's threshold stage snaps after
   steps of 1 ns along the ramp. With the step capped at 0.25 ns every run
   passed, and the Newton iterations at tt fell from 163,350 (xtrtol 7) to
   146,009 (xtrtol 12), and to 139,790 at xtrtol 20 with a 0.2 ns cap. The
   quench time moved by at most 6 ps and the peak current by 0.7%. Every
   bench now runs with xtrtol 12, reltol 1e-4 and a 0.25 ns cap.

CI time, attempt 4: floating resistor bodies in the extraction
   The first column run on the extracted pixel took over 5 CPU-minutes. Its
   power-up needed 28 Newton iterations a time point against 4.5 on the
   schematic, because the C-only extraction gives the body of each rppd
   resistor a net that only coupling capacitors reach, two a pixel. A
   shunt of 1 Tohm from every node (rshunt) brought it to 4.4.

CI time, attempt 5: the column bench
   The column now runs its eight pixels on ideal 2.3 uA hold-off sources,
   since the DAC is not in the photon-to-output path, which removes 288 of
   its devices, and the first photon comes at 0.4 us instead of 1 us. With
   attempts 3 and 4 a column run takes 83 s at tt on the extracted pixels.
   A trim run then takes 17.3 CPU-minutes at tt, still over the 15 planned,
   and the whole CI run 108.0 CPU-minutes.

CI time, attempt 6: a clock with two breakpoints a cycle
   A clock that rose in 100 ps and fell over the remaining 39.9 ns of its
   period (PULSE with no width) was meant to halve the clock's breakpoints.
   On the extracted pixel the trim runs took 15.5 to 17.5 CPU-minutes at the four corners, about 2%
   less at tt, and at every corner the search never finished. The clock
   stays a pulse with 100 ps edges, and a trim run stays at 17.3
   CPU-minutes.

CI time, attempt 7: the trim deck's own tolerances
   A saturating cycle at code 16 (33 ns at tt) took 331 accepted time
   points, and 19% of all steps were rejected. About 110 points fall in the
   first 3 ns after the onset, 40 where the one-shot ends and the event
   crosses the receiver, and 60 at the expiry and reset. The timer ramp
   between them runs at the 0.25 ns cap. Each clock edge added about 14
   points, because the step restarts at a tenth of the 100 ps edge after
   the breakpoint and the 1 kohm and 5 fF input then settle in 5 ps. The
   rejected steps failed the truncation test on charges below the 10 fC
   floor of chgtol: abstol 1e-9 and vntol 1e-4 changed nothing, and chgtol
   1e-12 left 1% of the steps rejected. The co-simulation costs no time
   points of its own, because the input bridges set no breakpoints, the
   count and done stay digital, and the code bridges switch six times a run.

   The trim deck now runs with chgtol 2e-14 and clock edges of 1 ns. A
   cycle then takes 271 points, and a trim run needs 16% fewer Newton
   iterations. Run side by side on a 5 us stretch of the bench, the old deck
   took 200 CPU-seconds and the new one 162. The four corners give the same
   codes, no miscounts and dead times within 0.02 ns of the old deck. On the
   deadtime bench chgtol 2e-14 moved the dead time by at most 15 ps at any
   corner, while 3e-14 moved it by 57 ps and 1e-13 by 0.16 ns. The quench
   bench keeps the common settings, because chgtol 2e-14 lowers its sampled
   peak current by 1.1%.

   A 0.35 ns cap with the same tolerance brought a trim run at tt to 14.0
   CPU-minutes against 17.6 for the old deck in the same hour, but at
   ff_cold it stopped with "timestep too small" at 3.44 us. The step was
   still at the cap when ready began to fall at the timer's expiry, and
   the solver could not recover at any smaller step. With the old
   tolerance a 0.35 ns cap passed the quench and deadtime benches at every
   corner, but a 0.5 ns cap stopped the quench bench at tt in the same
   place, so the cap stays at 0.25 ns.

   The code that the search picks at ss_hot rests on one count: code 11
   holds 130 events and code 10 holds 125, and a tie goes to the lower code.
   A shorter saturating period moves every later event earlier against the
   windows, and a drift of 22 to 27 ns by the last two windows gives code 10.
   The new deck shortens the period by 0.03% at tt and 0.06% at ss_hot, and
   its events come 13 to 17 ns earlier there than with the old deck. xtrtol
   20 (0.1% at tt) and a looser tolerance during the search alone (chgtol
   5e-14 until the light goes dark, restored with stop and resume, 0.15%)
   would each save another 10% or more of the iterations, but they would
   roughly double that drift, so neither was taken.

Drawn pixel: PMOS implant over the well tap
   The first DRC run of the drawn pixel (``signoff run signoff/pixel.toml
   --only drc``) gave 242 errors of Cnt.g1. The HV PMOS PCell draws its p+
   implant 0.4 um past the active along the channel width, and with 0.3 um
   between the PMOS rows and the vdd rail it covered the contacts of the n+
   tap under the rail. The PMOS rows now keep 0.5 um from the rail, and both
   taps are 0.78 um wide in 1 um rails.

Drawn pixel: NMOS gates near the substrate tap
   The same run gave 46 errors of pSD.j1, which keeps p+ implant 0.4 um from
   a thick-oxide NMOS gate. The NMOS rows now keep 0.4 um from the vss rail.

Drawn pixel: gate bars over the active
   The poly bar that joins the fingers of a multi-finger device started at
   the edge of the active, 0.07 um from the source and drain contacts (13
   errors each of Gat.d and Cnt.f). The bar now starts where the PCell's gate
   ends, 0.18 um past the active.

Drawn pixel: buried layer at the tap ends
   The well tap PCell draws an n-buried layer 0.24 um around its active. Its
   ends stuck out of the buried layer that the DRC deck generates 1 um inside
   the well, which left a notch (NBL.b). The taps now end 1.25 um from the
   cell ends.

Drawn pixel: small shapes
   Pads on the 0.3 um wide devices were under the Metal1 area (M1.d), two
   stubs of one net 0.23 um apart left a notch in Metal2 (M2.b, V2.b), a
   single-pin trunk was drawn across its track instead of along it, and the
   limiter resistor's implant came within 0.3 um of the substrate tap (pSD.b,
   EXTB.c, Sal.d). Pads are now 0.43 um long, stubs of one net closer than a
   wire pitch are merged, trunks always run along x, and resistors are
   centred in their row.

Drawn pixel: supply rails in pieces
   The first extraction (``signoff extract signoff/pixel.toml pixel``) found
   the well under the second vdd rail as a net of its own, named after the
   tap's label, with 16 PMOS bodies on it. The rails of each supply are now
   joined by a Metal4 strap near each cell end.

Drawn pixel: shapes past the cell ends
   The area figure read 1173.5 um2 for a 32.0 x 36.4 um frame, because the
   wells drawn by the PMOS PCells reached 0.22 um past the cell ends, and
   later 1166.3 um2 because the strap pads did. Devices now start 0.65 um
   from the ends, and the strap pads run along the rails. The figure was
   then 1164.8 um2.

Code range moved by the drawn tcap wire
   With the NMOS capacitor at 6.8 um by 4 um, the first deadtime run on the
   extracted pixel (``signoff sim signoff/gannet_quench.toml deadtime`` at
   the four corners) read code 31 at 24.61 ns at ss_hot and code 0 at
   67.6 ns or more. The schematic carries no wire loads, and the drawn tcap
   wire alone adds 7.4 fF. Code 31 then kept only 1.6% inside the 25 ns.
   The capacitor is now 6.4 um wide, and the same run reads code 31 at
   23.56 ns or less and code 0 at 64.25 ns or more.

Supply steps coupled through the timer capacitor
   The PMOS timer capacitor had its channel and well on vdd, while the trip
   is referred to vss. On the supply_step bench at tt, a 100 mV step with a
   1 ns edge, 20 ns into the ramp at code 10, moved the dead time from
   39.8 ns to 35.8 ns for a rise and to 44.5 ns for a drop (11.8%, 46.8 ps
   per mV). The capacitor is now an NMOS with its channel and body on vss.
   In the first attempt (9 um by 4 um) the shift fell to 1.0% at tt and at
   ss_cold. The threshold stages tried for the code range below gave 1.2%
   and 1.1% at tt, and the final one gives 0.82% at tt (3.3 ps/mV) and 0.61%
   at ss_cold (2.3 ps/mV).

Code range spread by the trip voltage
   With the PMOS capacitor, the charge to the trip was its capacitance times
   the trip voltage, and the wide threshold NMOS (8 um by 1 um) tripped at a
   low current density, where its gate voltage falls by about 1 mV/K. K ran
   from 756 ns at ss_hot to 857 ns at ss_cold. The deadtime bench read
   64.3 ns for code 0 at ss_hot and 24.5 ns for code 31 at ss_cold, against
   the 63 ns and 23.75 ns that keep 5% inside the specification's range.
   With an NMOS capacitor the charge to the trip is its depletion charge
   plus the trip's overdrive above the threshold that the capacitor and the
   threshold NMOS share, so the threshold drops out.

Slow threshold node at ss_hot
   The first NMOS capacitor (9 um by 4 um) was paired with a 1 um by 1 um
   threshold NMOS on the old 0.3 um by 6 um pull-up. K held within 2% over
   the corners, but the threshold node fell slowly on the few microamps of
   the pull-up, and code 31 read 24.85 ns at ss_hot. A threshold NMOS of
   2.8 um by 0.7 um on a 0.6 um by 3 um pull-up, with the expiry inverter's
   NMOS gated from vdd to take its gate off the threshold node, gave 65.5 to
   65.8 ns for code 0 and 21.6 to 22.9 ns for code 31 at the four corners.
   The length of 0.7 um matches the threshold NMOS to the capacitor over
   process. At 0.5 um and at 2 um the fast corner drew apart from the slow
   ones by 9% and 13% in K.

Trip current following the supply
   The triode pull-up's current, and with it the overdrive of the trip,
   rises with vdd. On the timer alone K moved by 5.9% from 3.0 V to 3.6 V at
   tt, and on the deadtime bench at the ff, 85 C, 3.0 V crossing code 0 read
   60.7 ns. Raising the current density at the trip (pull-up 1.2 um by 2 um,
   capacitor 6.7 um by 4 um) gave 65.1 ns there and at least 7.5% margin at
   every corner and crossing, but the supply bench rose from 57.2 uA to
   68.1 uA, because the stage conducts from the capacitor's threshold until
   the re-arm. The final stage keeps that density at a quarter of the
   current (threshold NMOS 0.7 um by 0.7 um, pull-up 0.3 um by 2 um,
   capacitor 6.8 um by 4 um), and the supply bench reads 61.4 uA. The supply
   dependence stays. Code 0 at tt reads 64.6 ns at 3.0 V and 69.5 ns at
   3.6 V, against 65.9 ns and 66.7 ns with the PMOS capacitor.

Drawn pixel: timer stubs too close
   Once the timer capacitor had moved into the NMOS row of the timer pair,
   the PMOS row was 2 um high instead of 4.75 um, and the layout script's own
   spacing check stopped before DRC. The tp stub from the xtp gate was now
   short, so it was lengthened to the Metal2 area and came within 0.125 um of
   the hbias stub from the xtm gate at the same x. tp now runs on the track
   next to the PMOS row.

Model bench: timer fit bent by unsettled currents
   The first timer deck stepped the bench hold-off current 20 ns before each
   photon. hbias and the timer mirror take about 80 ns to settle within 0.1%
   after a rising step and longer after a falling one, so the dead times did
   not lie on a line in 1/I. The deck now steps the current up through 1.3,
   1.8, 3.2 and 4.4 uA with 100 ns before each photon, then down to 2.4 uA
   with 130 ns before the saturating light, and the fit's residuals are below
   0.11 ns (extracted pixel, model bench, four corners).

Model bench: avalanche missed at ff_cold
   At ff_cold the pixel fires 0.022 ns after its re-arm under saturating
   light, less than the 50 ps photon pulse of the model's Icarus top, which
   then missed the avalanche and ran to its cycle limit. The top now waits for
   the avalanche as well as the photon.

Model bench: planted DAC fault stopped the bench
   With the DAC's bit 4 drawn at half width, the DAC current at code 17 still
   moved by 0.088 LSB in the last 20 ns of its step, and the bench stopped on
   its own settling check. A stopped bench gives no figure, so the fault was
   not caught by model_agreement. The settling is now a figure,
   ``model.dac_settle_lsb``, held by the project's row dac_settled to
   0.05 LSB, and the bench goes on to the comparison. With the fault it gives
   error_pct of 14.5% at tt and 14.9% at ff_cold (``signoff sim
   signoff/gannet_quench.toml model --corner tt,ff_cold`` on a patched copy).

Planted pixel fault: a slip that the pixel tolerates
   The first choice of pixel fault swapped the widths of the sense inverter
   (NMOS 2 um, PMOS 4 um) in the schematic and the layout. The trip rose to
   1.53 V, still 0.59 V below the balance, and every row was met: quench
   0.75 ns at tt and 0.98 ns at ss_hot, no miss in the reset-photon sweep
   (``signoff sim`` of quench and reset_photon on a patched copy, extracted
   pixel). The sense NMOS drawn with width and length swapped gave 4.8 ns of
   quench at ss_hot on the schematic, and a width of 0.4 um for 4 um also
   moved the trip far enough, but neither fits the drawn floor plan, so the
   layout script stops. The planted fault is the interlock inverter on the
   quench gate sized the wrong way round, which fits, matches in LVS, and
   gives 1.5 to 2.3 ns of quench and reset overlap at the four corners.

Drawn DAC: codes disturbed through the reference
   In the first drawing of the DAC, the iref track lay between the dbit and
   obit tracks of the drain channel, and the cascodes stood among the
   pull-ups and charge-return dummies. The switching dbit and obit nets
   coupled about 17 fF into iref, and each code change kicked iref by up to
   0.25 V and the mirror gate by 10 to 17 mV. The gate then settles through
   the 1 uA reference with a time constant of about 100 ns, longer than a
   code step of the dac_steps bench. On the extracted DAC alone at tt, the
   step from code 15 to code 16 was -0.01 LSB, and the step of bit 1 ranged
   from 1.4 to 2.9 LSB. The cascodes now sit side by side, the iref track
   lies at the top of the drain channel beside iout, and the gate bar runs
   along the source side of the mirror row. iref carries 9.4 fF of wiring,
   at most 1.9 fF of it to any one net, and the smallest step is 0.80 LSB or
   more over the three corners.

Trim logic: a start lost in count mode or beside a host write
   The host interface gave a write priority over every other step and
   acted on a start only in idle or in a search. In Icarus, a start during
   count mode left ``done`` high and the old code in force, a write on the
   clock edge where the synchronised start rose took the start so that no
   search ran, and a write on the cycle in which count mode opened or closed
   its gate held the state machine for a cycle, which left the gate one cycle
   short or long. A start now begins a search in every state and wins over a
   write on the same edge, and a write changes only the code and ``done``
   and ends a search, while count mode keeps stepping. The logic bench holds
   each of the four sequences.

DAC schematic: one wide device a group
   Each mirror group of the DAC's schematic was one device of the group's
   total width, while the layout draws every unit as a finger of 0.5 um. A
   wide device carries more current per width than the 0.5 um unit of bit 0,
   so on the schematic the step from code 15 to code 16 was 0.47 of the mean
   step at tt (``dac_steps`` bench, ``--schematic``). Each group now has as
   many fingers as units (``ng``), which keeps its area and so its mismatch,
   and the schematic's smallest step is 0.97 of the mean step or more at
   tt, ss_hot and ff_cold.

Drawn DAC: resistor bodies on the substrate
   The first drawing laid the degeneration resistors on the substrate,
   between two vss rails, so their bodies were on vss where the schematic
   had vdd. With the bodies on vss in the schematic, a 100 mV supply step in
   mid-ramp moved the dead time by 1.60% at tt and 1.97% at ss_cold, against
   1.04% and 0.88% with the bodies on vdd (``supply_step`` bench, schematic
   DAC, extracted pixel), because the step reached the mirror sources through
   the bodies' capacitance. The array now lies in the n-well of the mirror
   row between two vdd rails, and the bodies extract as vdd.

Drawn shifters: thin PMOS stripes read twice
   The layout scripts read a device's source and drain stripes from the
   Metal1 of its PCell, taking them as source and drain in turn. The
   thin-oxide PMOS PCell draws each stripe twice, so level_up's xmpi came out
   with four stripes, and the script's own spacing check found ab and vddl on
   one stripe. Stripes are now read by their distinct positions.

Drawn shifters: short stubs grown into the other row
   A Metal2 stub shorter than the Metal2 area was grown at both ends. In
   level_up, the ab stub from the xmn2 gate contact then reached 0.48 um
   above its track and ran 0.115 um beside the n2 stub from the xmp1 gate
   contact, and the spacing check stopped. Short stubs now grow into their
   own row, and n2 and n1 run on the two tracks nearest the PMOS row.

Shifter bench: fixed levels under the supply ramp
   The first run of the shifter bench stopped with "timestep too small" at
   1.7 ns on the source that held the DAC switch's iout at 1 V while vdd was
   still ramping (schematic, ss_hot). The iout level and the charge-return
   dummy's gate now follow the supply ramp, and the 1.6 uA of bit current,
   which does not load b4, was left out.

Drawn DAC without resistors: row C stubs beside the upper row's
   In the first drawing of three mirror rows, the layout script stopped on
   its spacing check: a dbase stub from row C came within 0.16 um of a gate
   stub that ran down from a charge-return dummy to the bottom of the upper
   channel. Row C's stubs now step along their Metal1 bars to the spot
   farthest from every upper-row stub that comes down as far as the mirror
   tracks.

Drawn DAC without resistors: output coupled to nets that step with vdd
   With the first drawing in the whole circuit at tt, a 100 mV supply step
   moved the dead time by 4.51%, against 1.01% with the schematic DAC
   (``supply_step`` bench). Laying the upper channel in the n-well and
   giving the upper row its own gate track cut the gate's wiring to vss
   from 5.2 fF to 2.2 fF but left the figure at 4.66%. A deck with the DAC
   alone at code 10 then compared the current over the 20 ns after the
   step: 8.1% more than before it for the schematic, 8.0% for the extracted
   devices without wiring, 15.9% for the extracted DAC, 15.5% without its
   wiring on the gate, 15.6% without its wiring on iref, and 14.1% without
   its wiring between the mirror drains. The cause was wiring between the
   nets that the pixel holds still (iout and the obit of a bit that is on)
   and nets that follow vdd (vdd, the bit lines of bits that are on, the
   obit of a bit that is off): adjacent obit tracks, and bit and obit stubs
   side by side, 38 fF in all. The mirror tracks now lie between vdd
   shields over the n-well, the output tracks between vss shields over the
   substrate, and the upper row's devices are 1.0 um apart. That coupling
   is 13.6 fF, and the step moves the dead time by 2.67%, still over the
   2% of the project's row. The shields cost the code steps: the smallest
   step fell from 0.79 to 0.64 LSB (from code 15 to code 16, where bits 0
   to 3 turn off), and the model bench's DAC settling from 0.0072 to 0.0556
   LSB, over its 0.05 LSB. Both are open.

CI time over its budget on this machine
   The whole CI run of ced1d43, with the drawn level shifters in the models
   configuration, took 157.5 CPU-minutes, and that of a8e4679, with them
   back as schematics, 152.3, against 150. The run of fe41f19 had taken
   119.0 on an earlier machine. On this machine a trim run at tt took 17.6
   CPU-minutes alone but 22.9 with the old deck and 18.3 with the new one
   when they ran side by side with other benches, so most of the rise is the
   cost of eight runs at once. Nothing that CI runs has been cut yet, and
   the run stays listed in the pending list.

DAC with rppd degeneration: gm R short of 1 at the first size
   The first unit resistor was 1,946 um of 0.5 um rppd (1.0 Mohm at tt),
   sized from a hand estimate of the unit's gm/I of 9 /V at ss_hot. On the
   DAC's schematic at code 31 (the gm R deck, ``benches/dac_gmr.sp``, on a
   copy of the schematic with the unit length as a parameter) it gave gm R
   of 0.85 at ss_hot, 0.89 at tt and 0.91 at ff_cold, because the unit's own
   gm/I is 7.7 /V at ss_hot and 9.0 /V at tt. Lengths of 2,350 um and
   2,450 um gave 1.02 and 1.07 at ss_hot. The unit strip is now 2,410 um
   (1.22 Mohm at tt), which gives 1.05 at ss_hot (``signoff sim
   studies/holdoff_dac.toml dac_gmr --corner tt,ss_hot,ff_cold
   --schematic``).

DAC with rppd degeneration: mirror gate kicked by switched units
   With the resistors in and the bits still switched as before (an off
   bit's cascode drain pulled to vdd, so its units stopped conducting), the
   model bench's settling figure rose from 0.0072 LSB to 0.0354 LSB at tt,
   0.0415 at ss_hot, 0.0432 at ss_cold and 0.0292 at ff_cold (``signoff sim
   signoff/gannet_quench.toml model``, schematic DAC, extracted pixel). The
   row dac_settled (0.05 LSB) was met, but with none of the margin that the
   drawn DAC's wiring had used up before (0.0072 to 0.0556 LSB). On the DAC
   alone (``dac_steps`` deck, schematic) the smallest step fell from 0.98
   to 0.87 LSB at tt and 0.83 at ss_cold, every step's current was still
   falling by up to 3.8 nA in its last 10 ns at tt, and at ff_cold the deck
   stopped with "timestep too small" at 900 ns on a bit 1 edge. A unit that
   turns on has to pull its source down 123 mV through its resistor, and
   that edge reaches the mirror gate through the switching units' gate
   capacitance. A step from code 0 to code 30 moved the gate by 34 mV, and
   200 ns later it was still 5 mV off, because it settles through the
   degenerated reference diode, whose impedance is about 1 + gm R times that
   of the plain one. Each bit now steers
   its current to iout or, through a PMOS on the same bit, to vss, so its
   units conduct at every code, and the charge-return dummies, which only
   cancelled the units' own switching charge, are gone. The settling figure
   is now 0.0006 to 0.0016 LSB at the four corners, the smallest step on
   the DAC alone 0.988 LSB or more at tt, ss_hot and ff_cold, and the DAC
   draws a constant 5.4 uA, which raises the supply bench from 69.8 uA to
   71.9 uA at tt. A 100 mV supply step moves the dead time by 0.98% at tt
   and 0.85% at ss_cold, against 0.94% and 0.81% with the switched units
   (``supply_step``).

Drawn DAC with resistors: a source head left off its via stack
   In the first drawing with the degeneration resistors, the Metal1 bridge
   from a resistor's source head to its via stack was drawn between the
   wrong ends wherever the stack lay on the far side of the head, which left
   the source ends of bit 3 and bit 4 unconnected. Magic's netlist writer then
   met an infinite coupling capacitance between each head and its source net
   and did not finish in 20 minutes (``signoff extract
   signoff/holdoff_dac.toml holdoff_dac``, stopped). The bridge now spans from
   the stack to the head on either side, and the extraction takes about a
   second.

Drawn DAC with resistors: resistor heads beside a neighbour's salicide block
   The first band stacked the resistor pieces at the segment pitch, each
   centred on the band, with their heads mostly on the right. A piece's head
   stands just beyond its salicide block, and wherever two pieces' ends did
   not line up, the neighbour's block came within 0.2 um of the head: the
   kit's deck reported 78 errors of Rppd.a, Rppd.c, Rppd.e, Sal.c and Sal.e
   (``signoff run signoff/holdoff_dac.toml --only drc``). Every boundary
   between two pieces has a head on each side of it, so two pieces whose
   heads share a side there must be of exactly equal length. The pieces now
   have their heads on opposite sides at every boundary, and each steps
   toward its neighbour's head until the neighbour's block ends at or before
   its own. This keeps the segment pitch, but the shorter pieces of base and
   bit 4 sit 7.0 um and 6.0 um off the centre along the segments, and bit 4
   went from three segments to four so that the band can be mirrored about
   its centre. The same run found the implants of facing rows 0.1 um apart
   (pSD.b) and the band's extraction block too near the rows' implant
   (EXTB.c), now 1.65 um between row bases and 0.95 um between a row and
   the band.

Planted DAC fault: the shorter outer rows lost their gate
   Halving bit 4 in the layout takes two pairs out of rows A2 and B2, and
   row B2's gate contact then left the one lane that joined it to the gate
   tracks, so in the first patched copy LVS failed on floating gates
   (``signoff extract signoff/holdoff_dac.toml holdoff_dac`` after ``make
   layout``). Each row's gate contact now has its own Metal4 lane to its
   side's gate track. With the patch applied to the schematic and the layout
   together, LVS matches and dac_step_min reads -3.63 LSB at tt (``signoff
   sim signoff/holdoff_dac.toml dac_steps --corner tt``, extracted), against
   at least 0.5.

Merged DAC extraction: signoff extract returns the project's netlist
   Once ``signoff/holdoff_dac.toml`` named the merged netlist in its
   ``extracted`` key, ``signoff extract signoff/holdoff_dac.toml
   holdoff_dac`` in ``make layout`` stopped on a clean build with "FAIL
   holdoff_dac: extracted of holdoff_dac: there is no file
   build/pex/holdoff_dac.spice". With the file there, the same command wrote
   the project's netlist back into ``build/extracted/holdoff_dac.spice``
   ("extracted by the project"), so the merge would have read its own last
   output and missed any change to the drawing. The configuration now takes
   the path from its ``dac_netlist`` entry of ``[vars]``, and ``make layout``
   runs ``signoff extract -D dac_netlist= signoff/holdoff_dac.toml
   holdoff_dac``, which writes Magic's netlist ("extracted by Magic").

Merged DAC extraction: no tighter tolerance for the step comparison
   On the drawing without resistors, dac_step_min at tt came out 0.6481 LSB
   on Magic's netlist and 0.6431 LSB on the merged one (``signoff sim``
   of ``dac_steps`` at tt on copies of ``signoff/holdoff_dac.toml`` with and
   without the ``extracted`` key), while iout at code 31 differed by 0.5 nA
   of 4.43 uA, the size of the simulator's relative tolerance of 1e-4. Keeping the charge-
   return dummies unmerged moved the figure only to 0.6437 LSB. The same
   deck with reltol 1e-5 or 1e-6 stopped at 900 ns on both netlists with
   "Timestep too small", so the difference could not be resolved further.
   On the redrawn DAC the two netlists agree within 0.0002 LSB at all three
   corners.

CI time, attempt 8: benches without the step cap
   Without its 0.25 ns cap (``.tran 1n {t_end}``, steps of up to 1 ns) a
   copy of the deadtime bench stopped with "timestep too small" at tt, 20.1
   ns after the code-31 photon (``signoff sim`` of the copy, extracted
   pixel, schematic DAC). The last step accepted was 785 ps long and ended
   with the threshold node at 2.24 V, falling at 0.19 V/ns. In a run that
   went through, the node fell to 0.1 V within the next 1.2 ns, and the
   expiry, the hold latch and the reset followed. Newton failed on the step
   after it and then on every shorter one down to 1.25e-21 s. The SPAD model
   of attempt 9, which has no XSPICE parts, stopped at the same time, so the
   SPAD's events are not the cause. Where a run stopped moved with any small
   change of the settings: the same deck ran through with rshunt at 1e9 or
   1e11 ohm, with the sparse solver or with pivrel 0.1, and stopped with
   rshunt at 1e10, 1e12 or 1e15 ohm or pivrel 0.01. A 20 fF load on the
   threshold node, which slows its snap, let the deadtime bench through, but
   the quench bench then stopped 1.2 ns after an onset at tt. The threshold
   stage is therefore not the only place: at xtrtol 12 a long step runs
   into a fast edge, and once Newton fails there the solver does not
   recover. With xtrtol 3 and no cap, the deadtime and quench benches ran
   through at the four corners with rshunt at 1e11, 1e12 and 1e13 ohm (48
   runs, both SPAD models), with xtrtol 5 two of 16 stopped, and with xtrtol
   3 and a 10 ns maximum step 6 of 32 stopped in the power-up. Set in each
   deck's own control section, xtrtol 3 without a cap then took the
   deadtime bench from 22.2 to 13.7 CPU-seconds and supply_step from 27.9
   to 16.8 at tt with every block extracted, and both ran at the four
   corners, but the model bench's DAC deck stopped at ss_cold and ff_cold,
   each time on the first step after a code edge of its pulse sources, and
   the quench (29.1 s against 26.9), supply (69.9 against 57.7), column
   (119.4 against 103.4) and eight-DAC column (295.8 against 244.1) benches
   cost more, because the CPU time an iteration rose while the iterations
   stayed (``doc/cpu.rst``). The pixel is left as it is. The deadtime,
   supply_step and calibrate decks, where the setting saves 26 to 40% of the
   CPU time, now set xtrtol 3 and run without the cap, and the other benches
   keep it.

CI time, attempt 9: a SPAD model without XSPICE parts
   A SPAD model written with behavioural sources alone held its latch on a
   state node charged by tanh-switched currents with 10 ps edges, sensed the
   light and the excess bias through 3 ps lags in place of the gate delays,
   and counted its avalanches on two holding nodes. With 1 fF state nodes
   their charge lay under chgtol's 10 fC floor, the truncation test ignored
   them, and the quench bench read a peak current of 1.867 mA against 1.664
   mA at tt with the cap (``signoff sim`` of a copy of the bench, extracted
   pixel). With 1 pF nodes it agreed with the XSPICE model at equal settings
   (quench and deadtime benches, tt, extracted pixel, no cap):

   .. list-table::
      :header-rows: 1

      * - Settings
        - quench_ns
        - peak_ma
        - code0_ns
        - code31_ns
      * - trtol 1, XSPICE model
        - 0.688
        - 1.6423
        - 66.747
        - 22.890
      * - trtol 1, behavioural model
        - 0.690
        - 1.6413
        - 66.747
        - 22.890
      * - trtol 3, XSPICE model
        - 0.687
        - 1.6480
        - 66.747
        - 22.887
      * - trtol 3, behavioural model
        - 0.689
        - 1.6460
        - 66.745
        - 22.886

   At the present settings (xtrtol 12 and the cap) the XSPICE model reads
   0.684 ns and 1.6637 mA, 0.6% and 1.3% from its own figures at trtol 1, so
   a comparison there measures the tolerance more than the model. On the
   column bench at trtol 3 with its cap (two mismatch samples, extracted
   pixels) the fastest delay read 1.3219 and 1.3192 ns against 1.3225 and
   1.3196 ns, and the spread 5.4 and 13.4 ps against 5.2 and 13.5 ps, in
   16% more points (288.5 against 252.9 CPU-seconds for both samples). The
   model cost more than it saved: at trtol 3 without a cap the quench bench took 8,519 points against 7,011 for the
   XSPICE model, the supply bench stopped at the start of a laser pulse at
   tt (1.05 us with the extracted pixel, 1.6 us with every block extracted,
   and also with either lag alone), the model bench's DAC deck stopped on a
   code edge at tt (as with the XSPICE model at ss_cold), and the eight-DAC
   column took 278.7 CPU-seconds against 244.1 for the
   XSPICE model with the cap. The trim bench, which keeps xtrtol 12 for its
   co-simulation, stopped at 1.11 us with the cap, and at xtrtol 3 without a
   cap it had not finished after 29 CPU-minutes against 22.8 for the present
   deck (every block extracted). The XSPICE model's dac_bridge ramp puts a
   breakpoint at every onset, where the solver restarts with a short step,
   and that is what keeps the long steps out of the avalanche. The XSPICE
   model stays.

Column position 0 slow: the bench's column line
   Position 0 of the column read 5 to 36 ps slower than the other seven in
   every sample (CI run of a8e4679). On a copy of the column bench without
   mismatch at tt (extracted pixels, ideal hold-off sources), position 0
   took 1.3341 ns and the others 1.3257 to 1.3280 ns, and the difference
   arose between the pixel's pn node and its out node. The column line was
   pulled up by a 0.3 um by 10 um PMOS, which left it near 1.36 V 60 ns after
   an event, and only position 0, the first to fire, found it at 2.98 V. The
   gate-drain charge of its column pull-down then slowed its output
   inverter. With the line pulled up to 1.2 V through 45 kohm, as a
   statistics line of the tile is, the eight positions read 1.3293 to
   1.3309 ns on the same copy. Every bench now ends its statistics lines in
   ``benches/lines.sp``.

CI time, attempt 10: the DAC's fingers merged
   Magic extracts each 0.5 um finger of the DAC as a device of its own, 80
   MOS devices where the schematic has 25. ``layout/merge_fingers.py``
   merges each group's parallel fingers into one device of the same total
   width and finger count and keeps every capacitor, and every configuration
   now simulates that netlist (``doc/cpu_pex.rst``). On the degenerated
   drawing at tt, deadtime, quench, supply_step, the column with eight DACs
   and the model bench took 270.8 CPU-seconds in all against 379.9 with
   Magic's netlist and 250.4 with the schematic, with figures within 9 ps
   and 0.02% of Magic's netlist. A trim run with every block extracted and
   the merged DAC took 18.2 CPU-minutes at tt, against 22.8 with the
   drawing without resistors as Magic extracts it (``signoff sim
   signoff/gannet_quench.toml trim --corner tt`` on e38b854).

CI time, attempt 11: the column bench with eight DACs
   With its own DAC at each position, the column bench must wait about 1 us
   for the eight references to settle (hbias within 0.02 mV of its final
   value at 1 us at tt, 0.18 mV at 0.8 us), and a run with positions 60 ns
   apart took 150 CPU-seconds at tt without mismatch (every block
   extracted, merged DAC), against 109 s for the old bench with ideal
   sources. The power-up alone took 10,013 of its 26,342 Newton iterations
   and 65 s. Three changes were tried on copies at tt. A 0.5 ns step cap
   gave the same delays and 116 s against 143 s with positions 30 ns apart,
   but stopped with "timestep too small" at 1.128 us at ff_cold. xtrtol 3
   without a cap cut the points from 8,203 to 5,888, but the Newton
   iterations stayed (25,907), and the run took 164 s. Positions 30 ns apart
   let a pixel's hold-off expire during the next position's event, and at
   ss_cold positions 0 to 2 then read 3 ps slower than positions 3 to 7
   without mismatch. The bench keeps its cap and fires the positions 50 ns
   apart, 10 ns after the previous hold-off has expired.

Photons during the reset quenched only by the timeout
   With a SPAD that fires at any excess bias that can sustain an avalanche
   (the bench model with its trigger at ilatch times rs), a photon as the
   reset began fired the SPAD while the anode fell through 2.45 V. The
   avalanche then held the anode near 2.1 V against the limiter pair, above
   the 1.1 to 1.2 V sense trip, so the arm latch never set and the hold
   latch could not. Only the reset timeout, 2.35 to 4.87 ns after the hold
   ended, quenched it: onset to excess bias at zero took 3.255 ns at tt,
   4.857 at ss_hot, 3.504 at ss_cold and 2.313 at ff_cold, against 1.5 ns
   (``signoff sim signoff/pixel_cases.toml reset_photon`` on a3e49e7 with
   the benches of the next commit, extracted). Under light that stays on,
   such a SPAD fired in every reset and each saturating period held the
   timeout, so the search picked codes 11 to 14 and the dead time read
   36.709 to 37.851 ns over the eight samples at tt, six of them under
   37.6 ns (``calibrate_any``). The benches had missed it because the quench
   bench fires only isolated photons on an armed pixel, the reset sweep
   checked counts and peaks but not the quench time, and the trim and
   calibrate benches use a SPAD that fires only at 2.25 V of excess, never
   in the reset. Both rows are now held by the project's configuration
   ``signoff/pixel_cases.toml``.

Photons during the reset, attempt 1: a shorter timeout from the switch
   The timeout was started when the switch gate rose, on a starved NMOS
   0.3 um wide, and set the arm latch as before. It must not run out while a
   normal reset still has the anode above the sense trip, or the pixel
   quenches without a photon. On a copy of the quench bench under light that
   stays on (schematic, SPAD at 0.05 V), the normal reset took 0.38 to
   0.63 ns from the switch to the sense output over the four corners, and
   the starved delay followed it poorly: at 2 um of length it was 1.03 times
   the reset at ss_cold and ff_cold and 1.21 times at ss_hot. At 3 um, which
   kept at least 1.37 times everywhere, the avalanche in the reset took
   1.70 ns at ss_hot, because the arm latch, the hold latch, the
   break-before-make and the quench gate then took 0.86 ns from the timeout
   to the quench.

Photons during the reset, attempt 2: a stall gate
   A gate on the expired timeout and the anode itself now acts on a reset
   that stalls: an anode still above its trip once the timeout has run opens
   the switch and pulls the hold inverter's output low, so that the quench
   follows in two gates, and sets the arm latch so that the hold and the
   one-shot follow. The timeout then need only outlast the anode's fall
   below that trip, not below the sense trip. The first gate set the hold
   latch directly and fought its pull-down until the arm latch had set
   (1.07 ns at ss_hot, schematic). Opening the switch and pulling the hold
   inverter low gave 0.88 ns, but with its series NMOS pair 3 um wide the
   gate tripped at 1.0 V, below the sense trip, where a normal reset's anode
   stood at 0.86 V when the timeout ran out, about 30 ps of margin. The
   anode's NMOS is now 0.7 um against a 1.2 um PMOS, a trip of 1.32 to
   1.65 V over the corners (a DC sweep of the gate alone). The starved
   timeout was replaced by an rppd RC (16.5 um of 0.5 um rppd on the switch
   and a 1.5 um by 1.5 um NMOS capacitor), which tracks the anode's fall
   through the limiter. On the schematic an RC of this kind ran out 1.45 to
   1.56 times as long after the switch as the anode took to pass 1.6 V at
   the four corners, where the starved NMOS gave 1.18 to 1.58, and on the
   drawn pixel the final one gives 1.48 to 1.69 at the four corners and the
   four crossings. On the drawn pixel every avalanche of the reset sweep is
   quenched within 0.753 ns at ff_cold to 1.166 ns at ss_hot, and in a
   normal reset the anode is at 0.64 to 0.81 V when the timeout runs out, at
   the four corners and the four crossings.

Benches with a SPAD that fires at any excess: two onsets in one cycle
   The first run of ``calibrate_any`` on a3e49e7 took its periods from the
   SPAD's onsets, as calibrate did. With the trigger at ilatch times rs, the
   SPAD can start a second avalanche as the quench lifts the anode through
   that same level, so the onsets counted two per cycle in some cycles, the
   periods read 32.0 to 57.2 ns and the dead times 41.7 to 64.1 ns
   (``signoff sim signoff/pixel_cases.toml calibrate_any --corner tt``). The
   search now takes its periods from the events at the receiver, and the
   reset_photon bench sorts an onset as met armed only while the hold is low
   and the switch closed. Its period under light that stays on first took
   only onsets at 2 V or more, and at ff_cold the second reset's onset read
   1.97 V, which left no period. It now takes every onset met in the reset.
