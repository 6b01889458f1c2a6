Design review
=============

The plan of gannet-quench was reviewed before design work by reviewers who
had no part in it, working concrete cases by hand at the worst corners. A
second review of the plan added cases C1 and C2. The table keeps each failing
case, its severity, the fix in the design, and the test or run that covers
it, with the status of that test in the current build.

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
       trip, releases the reset and empties the timer capacitor. A trip while
       the reset still conducts is quenched by the reset timeout.
     - ``quench`` bench, isolated photon and saturating cycles, rows
       quench_time and peak_current. Met on the schematic at all four
       corners.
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
     - ``deadtime`` bench, rows range_long and range_short. Met on the
       schematic at all four corners, with code 0 at 64.0 ns or more and
       code 31 at 23.2 ns or less. Met at the four crossings recorded in
       Crossings.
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
     - ``trim`` bench, row trimmed_deadtime (8 mismatch samples), and the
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
     - ``supply`` bench, row supply_current. Met on the schematic.
   * - DR9
     - The trim bench alone can spend the CI budget of 150 CPU-minutes.
     - medium
     - The DAC's mirror units are grouped per bit into one device each,
       which the kit's area-scaled mismatch treats as the sum of its units,
       and the benches set no maximum time step.
     - CPU time of each bench and of the whole CI run, given in the README.
   * - C1
     - A photon during the reset, with the anode still above the sense
       trip, leaves the pixel balanced in a DC avalanche because the sense
       edge that releases the reset never comes.
     - high
     - A reset timeout sets the arm latch if the anode has not fallen below
       the trip within about 1.5 ns, so the pixel quenches again with the
       timer emptied. The quench follows the hold latch directly, so it is
       not held off while the timer is being emptied.
     - ``reset_photon`` bench of the project's own configuration: the SPAD
       fires at any excess bias that can sustain an avalanche, and photons
       every 370 ps sweep the reset.
   * - C2
     - A wrong code can give 60 ns under a 50 ns laser train. Every second
       pulse then meets an unarmed SPAD, both counts agree, and the function
       rows pass.
     - high
     - ``trim.miscounts`` adds, for the laser train, the difference between
       the 32 pulses sent and the avalanches recorded, and sums absolute
       differences everywhere.
     - ``trim`` bench, and the bench script's own tests.

Changes to the plan
-------------------

The first cut departs from the plan in the points below. They have not yet
had a review by reviewers outside the design, which the pending list keeps
open.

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
   * - The DAC's mirror units are one device per bit group, each with one
       degeneration resistor of the group's width.
     - The kit scales mismatch with device area, so a group draws the spread
       of its units' sum, and the DAC drops from 113 to 36 devices.
   * - The one-shot starts when the hold latch is set, not on the bare sense
       trip, and a reset timeout of about 1.5 ns ends a reset whose anode
       stays above the trip.
     - A photon during the reset (case C1) never gives a sense edge. The
       timeout quenches it, and the one-shot then still gives one event for
       it.
