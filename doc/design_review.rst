Design review
=============

The plan of gannet-quench was reviewed before design work by reviewers who
had no part in it, working concrete cases by hand at the worst corners. A
second review of the plan added cases C1 and C2, the review of the first
cut, run whole in a clean clone, added R1 to R6, and the review of the changes
made after it added H1 to H3. The review of the built macro, read as
netlists, benches and run records, added B1 to B7, and a reviewer who had no
part in the design added E1 to E4 from the revised plan, the cells and the
kit's models. The table keeps each failing
case, its severity, the fix in the design, and the test or run that covers
it, with the status of that test in the current build. Every status below is
on the drawn pixel with its extracted wiring capacitance, in the CI run given
in the README, unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - Under saturating light the SPAD re-fires at about 0.25 V while a
       separate reset device still conducts. A strong reset lets the SPAD
       carry 3.5 mA or more, a weak one leaves the anode above the sense trip
       and the pixel in a DC avalanche.
     - high
     - The reset is the switch of the limiter pair, so it always flows
       through the limiter. The arm latch, set when the anode falls below the
       trip, releases the reset and empties the timer capacitor. An avalanche
       that starts while the reset still conducts is quenched by the stall
       gate (C1).
     - ``quench`` bench, isolated photon and saturating cycles, rows
       quench_time and peak_current. Met at all four corners.
   * - DR2
     - A timer that discharges from VDD makes the dead time follow supply
       and gate oxide, and the code range misses 60 ns at ss and 25 ns at
       ff_cold.
     - high
     - The DAC current is turned around and charges the timer capacitor
       upward from 0 V to a ground-referenced threshold stage with a fixed
       pull-up. The capacitor is an NMOS on vss, and the trip lies a fixed
       overdrive above the threshold that it shares with the threshold NMOS.
       The base is 13 units, which the plan allows.
     - ``deadtime`` bench, rows range_long and range_short. Met at all four
       corners, with code 0 at 64.3 ns or more and code 31 at 23.9 ns or
       less. Met at the four crossings recorded in Crossings.
   * - DR3
     - A 2.8 mA limiter balances the avalanche 50 to 80 mV above the sense
       trip at ff_cold, so the trip is slow and mismatch-sensitive.
     - high
     - The limiter is an rppd resistor in series with the NMOS switch. It
       does not depend on VDD or on the MOS corner, keeps the avalanche
       current near 1.3 mA and the balance near 2.1 V.
     - ``quench`` bench for the peak current. The balance voltage and the
       static trip are printed by the ``reset_photon`` bench of the
       project's own configuration.
   * - DR4
     - The event follows the anode, so under saturating light it is a runt
       that the 1.2 V receiver can lose at ss_cold. The function rows cannot
       see a failed search.
     - high
     - The event is a one-shot of 3 to 5 ns started when the hold latch is
       set. ``trim.miscounts`` compares each window's count with the SPAD
       model's own record.
     - ``trim`` bench (rows function_typical and function_corners) and the
       narrowest event pulse printed by the ``column`` bench.
   * - DR5
     - A one-sided search ends up to one code step plus one count above
       40 ns, and an incompletely emptied timer shortens the saturating
       period against the isolated dead time.
     - medium
     - A sixth window keeps the code whose count is nearer 128. The timer
       capacitor is emptied during the armed interval, and the isolated dead
       time is measured after the search.
     - ``calibrate`` bench, row trimmed_deadtime (8 mismatch samples), the
       ``trim`` bench's own row trimmed_deadtime_search at tt, and the
       printed difference between the saturating period and the dead time.
   * - DR6
     - With the SPAD bias present and VDD absent, the anode rises until a
       junction clamps it and a DC avalanche flows into the dead rail.
     - medium
     - Power-up order is 3.3 V, 1.2 V, then the SPAD bias, removed first.
       Every whole-circuit bench ramps the supplies in that order.
     - ``bias_first`` bench, run outside CI at the four corners and
       recorded in Crossings. About 1.1 mA flows into the unpowered rail,
       and the pixel recovers once the rail is up.
   * - DR7
     - The level_up worst case is ss, -20 C, VDD 3.6 V with VDDL 1.08 V, a
       crossing rather than a corner.
     - medium
     - level_up is sized for that crossing (4 um pull-downs).
     - The ``deadtime`` bench and the ``shifters`` deck at that crossing,
       recorded in Crossings. level_up rises in 0.48 ns, and both range rows
       are met.
   * - DR8
     - The supply bench can run at 10 Mcounts/s if the code is low, and the
       statistics lines and a standard threshold inverter add current that
       the plan did not count.
     - medium
     - The supply bench runs at the code trimmed at tt, prints no figure
       unless it sees one event a laser period, carries stated line
       pull-ups, and the statistics pull-downs follow the one-shot. The
       threshold stage has a 6 um long pull-up, so its crowbar current is
       bounded.
     - ``supply`` bench, row supply_current. Met at tt.
   * - DR9
     - The trim bench alone can spend the CI budget of 150 CPU-minutes.
     - medium
     - The DAC's mirror units are grouped per bit into one device each,
       which the kit's area-scaled mismatch treats as the sum of its units.
       The replayed search of the calibrate bench answers for the trimmed
       dead time, so the trim bench runs only at the four corners (see R1).
     - CPU time of each bench and of the whole CI run, given in the README.
   * - C1
     - A photon during the reset, with the anode still above the sense
       trip, leaves the pixel balanced in a DC avalanche because the sense
       edge that releases the reset never comes.
     - high
     - A reset timeout, an rppd RC started when the switch closes, runs out
       once a normal reset has taken the anode well below 1.3 V. A stall
       gate then finds an anode still above its 1.3 to 1.6 V trip, opens the
       switch and starts the quench at once, and sets the arm latch so that
       the hold and the one-shot follow.
     - ``reset_photon`` bench of the project's own configuration: the SPAD
       fires at any excess bias that can sustain an avalanche, photons every
       370 ps sweep the reset, and light that stays on fires it as each
       reset begins. Rows reset_photon_counted and reset_photon_quench, met
       at all four corners.
   * - C2
     - A wrong code can give 60 ns under a 50 ns laser train. Every second
       pulse then meets an unarmed SPAD, both counts agree, and the function
       rows pass.
     - high
     - ``trim.miscounts`` adds, for the laser train, the difference between
       the 32 pulses sent and the avalanches recorded, and sums absolute
       differences everywhere.
     - ``trim`` bench, and the bench script's own tests.
   * - R1
     - A whole CI run took 433 CPU-minutes, most of it in twelve trim runs of
       29 to 30 minutes, and the drawn pixel only adds capacitance.
     - high
     - The calibrate bench replays the search on the transistors of each
       mismatch sample, so the trim bench runs only at the four corners.
       Every bench runs with xtrtol 12 and a 0.25 ns step cap, the count
       outputs of the logic stay digital, the column bench runs its pixels
       on ideal hold-off sources, and a 1 Tohm shunt gives the extraction's
       floating resistor bodies a DC path. The attempts are in Design
       failures.
     - CPU time of every bench and of the whole CI run, in the README. The
       whole run takes 108.0 CPU-minutes. A trim run takes 17.3 at tt, over
       the 15 planned, and stays listed.
   * - R2
     - A 100 mV supply step in mid-ramp moved the dead time by about 11%,
       because the timer capacitor's other plate was vdd.
     - medium
     - The timer capacitor is an NMOS with its channel and body on vss, the
       rail that the trip is referred to.
     - ``supply_step`` bench and the stretch row supply_step_shift (2%).
       1.03% at tt (4.1 ps/mV) and 0.87% at ss_cold (3.3 ps/mV).
   * - R3
     - Quench and reset conducted together for about 0.1 ns at the end of
       every hold-off.
     - medium
     - The switch is interlocked from the quench gate itself through a
       high-trip inverter (qoff), so it closes only once qn holds the quench
       PMOS off.
     - ``quench`` bench and row quench_reset_overlap, from node voltages
       against 0.4 V of gate drive. 0 ps at all four corners.
   * - R4
     - The code range kept 3.9% and 6.3% before extraction, which adds
       capacitance on tcap.
     - medium
     - The NMOS capacitor and its threshold stage centre the range, and the
       capacitor was narrowed from 6.8 um to 6.4 um once the extraction
       showed code 31 at 24.6 ns at ss_hot.
     - Rows range_long and range_short, and the crossings. Code 0 at 64.3 ns
       or more and code 31 at 23.9 ns or less at the corners, and 63.9 ns
       and 23.8 ns at the crossings, at least 4% inside the range.
   * - R5
     - The plan's table of runs and CPU time did not add up and left out
       several runs.
     - medium
     - The README's bench table gives every run of CI with its measured CPU
       time.
     - As R1.
   * - R6
     - The search centres the saturating period, which is longer than the
       isolated dead time.
     - low
     - None needed for the 6% row.
     - The trim bench prints the period excess, 0.36 ns at tt, and the
       calibrate bench prints the period at the chosen code.
   * - H1
     - A start edge while count mode is on was dropped. ``done`` stayed high
       from the previous search and the code kept its old value, so a host
       that waits for ``done`` read a stale trim as a new one.
     - medium
     - A start edge begins a search from code 16 in every state.
     - ``logic`` bench, case "start in count mode", and ``logic_bench``.
       Met.
   * - H2
     - A host write on the clock edge where the synchronised start rises
       took the start, so no search ran and ``done`` stayed low. The host
       cannot avoid that edge, because start is asynchronous.
     - low
     - A start edge wins over a write on the same clock edge.
     - ``logic`` bench, case "start beside a host write". Met.
   * - H3
     - A host write on the cycle in which count mode opens or closes its
       gate stalled the state machine, so the gate was one cycle short or
       long against the cycles that ``count_en`` was seen high.
     - low
     - A host write changes only the code and ``done``, and ends a search.
       Count mode keeps stepping.
     - ``logic`` bench, cases "host write as the count gate opens" and
       "host write as the count gate closes". Met.
   * - B1
     - The hold-off DAC had no rppd source degeneration, which the
       specification asks for, because the first drawing of the resistors
       came to 22,257 um2.
     - high
     - Each mirror group has one folded rppd from vdd to its sources, of
       the unit resistance (1.22 Mohm, 2,410 um of 0.5 um strip) divided by
       the group's units, for gm R of at least 1 at ss_hot. The bits steer
       their current to iout or to vss, so the degenerated units never turn
       off and a code step does not kick the mirror gate.
     - ``make dac_mismatch`` (80 samples at tt, schematic): the worst step's
       sigma is 0.084 LSB with the resistors against 0.208 LSB without, and
       gm R of the unit is 1.05 at ss_hot. ``signoff/holdoff_dac.toml`` on
       the drawing (5,743 um2): dac_step_min 0.953 LSB or more. Met.
   * - B2
     - The column bench fed its eight pixels from ideal 2.3 uA sources, an
       ideal source between two of the IP's analog blocks.
     - high
     - Each position of the column bench has its own DAC with its own
       1 uA reference sink through 1 Gohm and 50 fF, and the eight DACs
       share one code (10) on five level_up instances, as the bench states.
       The first photon comes at 1 us, after the references settle.
     - Row delay_spread on the column bench with eight DACs: 27.2 ps at
       ss_hot, the worst of 20 runs. Met.
   * - B3
     - The drawn DAC and level shifters were not in the whole-circuit
       sign-off.
     - high
     - The models configuration gives the pixel, the DAC and both shifters
       their layouts.
     - ``signoff/gannet_quench.toml`` in the CI run given in the README:
       SIGNOFF PASS with all four blocks extracted, supply_step_shift 1.68%
       and dac_settled 0.0079 LSB. Met.
   * - B4
     - The whole CI run took 152.3 CPU-minutes, over the 150 allowed, before
       the drawn DAC and shifters were added.
     - medium
     - As E2.
     - As E2.
   * - B5
     - Column position 0 read 5 to 36 ps slower than the other seven and
       alone set the delay spread.
     - medium
     - The cause was the bench. Its column line was pulled up by a
       0.3 um by 10 um PMOS, which left the line near 1.36 V 60 ns after an
       event. Position 0 fires first and alone found the line at 3 V, so the
       gate-drain charge of its column pull-down slowed its output inverter.
       Every bench now ends each statistics line in 45 kohm of rppd to the
       1.2 V rail, as the tile's receivers would, and the line is back up
       within a few ns.
     - The column bench without mismatch at tt reads the eight positions
       within 0.12 ps of each other. With mismatch, position 0 is no
       longer the slowest in every sample (CI run). Met.
   * - B6
     - The shifter bench loaded level_up with an estimate of the DAC's b4
       wiring, level_down had an unused vdd port, and the reset timeout's
       delay was not printed.
     - low
     - The shifter bench drives the drawn DAC's b4 input itself.
       level_down has no vdd port. The quench bench prints the timeout
       (timeout_ns) and the longest normal reset (reset_ns), both from the
       switch closing, and the anode when the timeout runs out
       (timeout_anode_v).
     - ``shifters`` configuration (level_up_delay 1.65 ns at ss_hot) and
       the quench bench: the timeout runs out 0.35 to 0.55 ns after the
       switch closes, with a normal reset's anode at 0.64 to 0.78 V against
       the stall gate's 1.3 to 1.6 V trip at every corner, and at 0.65 to
       0.82 V at the four crossings (Crossings). Met.
   * - B7
     - Layout was half of all lines with four copies of the drawing
       helpers, the README was 330 lines, and the column bench was eight
       hand copies.
     - low
     - One module of layout primitives, a shorter README with pages in
       doc/, and one subcircuit a column position.
     - Reading; no check.
   * - E1
     - The planted DAC faults patched only the schematic, so the extracted
       benches could not see them.
     - high
     - The DAC fault patches the schematic and the layout script together,
       and every entry of it rebuilds the layout.
     - The three DAC fault entries (range_short, model_agreement,
       dac_step_min) are caught in the CI run. Met.
   * - E2
     - With every drawn block extracted, the whole CI run was estimated at
       260 to 320 CPU-minutes.
     - high
     - The DAC's extraction with each group's fingers merged (``make
       layout``), and the deadtime, supply_step and calibrate benches
       without the step cap. The step cap elsewhere and a SPAD model without
       XSPICE parts were tried and cost more (Design failures, CI time,
       attempts 8 to 11).
     - The whole ``.ci/run``, measured in the README: 384.1 CPU-minutes for
       555d7b0, and ``signoff/pending`` keeps it open.
   * - E3
     - 40 mV of degeneration gives gm R of about 0.4, not 1.
     - high
     - The unit resistor drops 123 mV at tt. gm R is 1.10 at tt, 1.05 at
       ss_hot and 1.13 at ff_cold.
     - ``make dac_mismatch``, recorded in the hold-off DAC's page.
   * - E4
     - The supply-current target of 50 uA cannot come from the DAC.
     - low
     - The target is taken from the pixel's switched capacitance. The
       steered DAC now draws a constant 5.4 uA.
     - Row supply_current.
   * - S1
     - A photon early in the reset waited 2.3 to 4.9 ns for the timeout to
       quench it, and a trim under steady light landed up to 8% low.
     - high
     - Stall gate after an rppd timeout (C1).
     - Rows reset_photon_quench and trimmed_deadtime_any. Met.


Changes to the plan
-------------------

The design departs from the plan in the points below. The review of the
first cut read the first three. The last three, with the trim logic's host
interface, had a review of their own, which worked the timer and the
interlock at ss_hot, ff_cold and two skewed crossings (fast NMOS at 85 C and
3.0 V, slow NMOS at -20 C and 3.6 V), compared the quench, dead time and
column delays with reltol 1e-5, xtrtol 1 and a 0.1 ns step cap, and ran the
host sequences in Icarus. It found H1 to H3 and no fault in the circuits.
With the tight settings the quench time moved by 16 ps and the column delays
by 1 to 3 ps at ss_hot. The trim bench was not run at the tight settings.
Those review runs were made on copies of the benches with probes added and
are not kept in the project.

The last change, the DAC without degeneration, had a review of its own on
the schematic DAC beside a copy of the one with resistors, at tt, ss_cold,
ss_hot and ff_cold. Over 80 mismatch copies of each DAC at tt, the sigma of
the step from code 15 to code 16 rose from 0.140 to 0.195 of the mean step
and that of the code 0 current from 1.10% to 1.51%, with no negative step.
The RTL's search, replayed on every copy's currents with K from 0.75 to 1.3
of its tt value, never chose a code more than 47 ps further from 40 ns than
the best code, and its worst trimmed dead time was 3.50% from 40 ns. The
worst copy moved 0.73% from 27 C to either end of the temperature range,
against 0.29% with the resistors. The output keeps 0.57 V of compliance at
code 31 and 3.0 V, a code change settles to 0.05 of a step within 191 ns,
less than the 320 ns that the logic waits, and the dead-time jitter from
the DAC and the pixel's mirror is about 58 ps rms at tt against 56 ps (an
estimate from ``.noise``). The review found no fault in the circuit. Its
runs are not kept in the project. Without degeneration a threshold
gradient reaches the current undamped (about 0.14 of a step for 1 mV
across the MSB group), so the drawn mirror interleaves its groups over
three rows. The kit's models cannot show a gradient. The degeneration was
restored at 123 mV a unit after the review of the built macro (B1 and E3).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - The limiter is a 1.4 kohm rppd resistor in series with the switch, not
       an NMOS with a bias gate.
     - A gate bias that holds across corners needs a reference that the
       pixel does not have, and a 1.4 mA mirror from a microamp bias needs a
       ratio above 1000. The resistor sets the avalanche balance near 2.1 V
       with only its own 10% corner spread.
   * - The DAC's mirror units are one device per bit group, written as
       fingers of its 0.5 um units, each group with one rppd of the unit's
       resistance divided by its units.
     - The kit scales mismatch with device area, so a group draws the spread
       of its units' sum, and the DAC drops from 113 to 36 devices.
   * - The one-shot starts when the hold latch is set, not on the bare sense
       trip, and a stall gate after a reset timeout of 0.35 to 0.55 ns
       quenches an avalanche that holds the anode above the trip in the
       reset.
     - A photon during the reset (case C1) never gives a sense edge. The
       stall gate quenches it, and the one-shot then still gives one event
       for it.
   * - The timer capacitor is an NMOS with its channel and body on vss, and
       the threshold NMOS is 0.7 um by 0.7 um on a triode PMOS pull-up.
     - A supply step no longer reaches tcap through the capacitor (R2). The
       trip lies a fixed overdrive above the threshold that the capacitor
       and the threshold NMOS share, so the code range holds over process
       and temperature.
   * - The switch gate is a NOR of the hold latch and an inverter of the
       quench gate, not of the hold latch alone.
     - The switch closes only once the quench PMOS is off (R3).
   * - Every bench caps its time step at 0.25 ns and runs with xtrtol 12,
       where the plan set no maximum step.
     - ngspice lowers trtol to 1 for a circuit with XSPICE parts. Set back
       and loosened, it halves the Newton iterations, and the cap keeps the
       solver from stopping where the threshold stage snaps (Design
       failures, CI time).
   * - The DAC's bits steer their current to iout or to vss, where the plan
       switched each bit's cascode drain to vdd, and the charge-return
       dummies are gone.
     - With rppd degeneration a unit that turns on pulls its source down
       123 mV through its resistor and kicks the mirror gate, which then
       settles through the degenerated reference for several hundred ns.
       Steered units conduct at every code. The DAC draws a constant
       5.4 uA.
   * - Every statistics line of a bench ends in 45 kohm of rppd to the 1.2 V
       rail, where the benches had a 0.3 um by 10 um PMOS to vdd.
     - The weak pull-up left the column line near 1.36 V between events,
       which made column position 0 slow (B5).
