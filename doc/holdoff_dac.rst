Hold-off DAC
============

The hold-off DAC (``cells/holdoff_dac.sp``) sets the pixel's hold-off
current, and with it the dead time. It is a cascoded PMOS current DAC
mirrored from a 1 uA bench reference, with rppd source degeneration on
every mirror group. It delivers 13 + code units of 0.1 uA into the pixel's
``hbias`` diode, so 1.3 uA at code 0 and 4.4 uA at code 31.

Every figure on this page comes from simulations of the DAC's schematic.
The drawn DAC is checked by ``signoff/holdoff_dac.toml``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - iref
     - input
     - reference current, 1 uA sunk from the pin through a source of 1 Gohm
       and 50 fF
   * - b0 to b4
     - input
     - code at 3.3 V from the level_up shifters, b4 the MSB
   * - iout
     - output
     - hold-off current into the pixel's ``hbias``, about 1.2 V
   * - vdd, vss
     - supply
     - 3.3 V rail and ground

Design
------

The reference current enters a diode of ten units under its own cascode
diode (``xcref``), which sets both the mirror gate and the cascode gate
(``iref``). A base of 13 units feeds ``iout`` at every code, and bits 0 to
4 add 1, 2, 4, 8 and 16 units. A unit is one 0.5 um by 3 um finger of
``sg13_hv_pmos``, and a group has as many fingers as units, as drawn.

Each bit steers its current. When the bit is high, its NMOS switch passes
the current to ``iout``. When it is low, a PMOS with its gate on the same
bit passes it to ``vss`` and holds the bit's cascode drain (``obit``) 0.1
to 0.4 V above ``iout``. The mirror units and their cascodes therefore
conduct at every code, and a code step moves only the switches. The DAC
draws a constant 5.4 uA from ``vdd`` (reference, base and all five bits).

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Resistor (``w=0.5u``)
     - Strip length
     - Resistance at tt
   * - reference (``xrref``)
     - 10
     - ``l=29.49u b=7``
     - 241.0 um
     - 122 kohm
   * - base (``xrbase``)
     - 13
     - ``l=30.29u b=5``
     - 185.4 um
     - 94 kohm
   * - bit 0 (``xrbit0``)
     - 1
     - ``l=29.405u b=79``
     - 2409.8 um
     - 1.224 Mohm
   * - bit 1 (``xrbit1``)
     - 2
     - ``l=29.415u b=39``
     - 1205.0 um
     - 612 kohm
   * - bit 2 (``xrbit2``)
     - 4
     - ``l=29.435u b=19``
     - 602.5 um
     - 306 kohm
   * - bit 3 (``xrbit3``)
     - 8
     - ``l=29.47u b=9``
     - 301.2 um
     - 153 kohm
   * - bit 4 (``xrbit4``)
     - 16
     - ``l=29.545u b=4``
     - 150.6 um
     - 76.6 kohm

The kit's rppd takes ``l`` as the length of one segment and ``b`` as the
number of bends, and its body length is (b + 1) l + 0.727 um b for a 0.5 um
strip. The strips add up to 5,096 um.

Degeneration
------------

Each group has one rppd from ``vdd`` to its sources, whose resistance is
the unit's divided by the group's units. The unit strip drops about
123 mV at tt. The unit is in moderate inversion, where the device's own
gm/I is 7.7 /V at ss_hot and 9.0 /V at tt, so the strip is sized for gm R
of 1.05 at ss_hot. The degeneration divides each transistor term of a
unit's mismatch by about 1 + gm R, and the resistor's own mismatch is
small beside it (see Mismatch below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Drop
     - Unit resistor
     - gm/I
     - gm R
   * - tt
     - 122.6 mV
     - 1.224 Mohm
     - 8.97 /V
     - 1.10
   * - ss_hot
     - 136.3 mV
     - 1.361 Mohm
     - 7.70 /V
     - 1.05
   * - ff_cold
     - 109.6 mV
     - 1.094 Mohm
     - 10.29 /V
     - 1.13

gm is that of bit 0's unit (``@n.xdac.xmbit0.nsg13_hv_pmos[gm]``), and R is
its resistor's drop over the unit's current (0.100 uA), at code 31 on the
``hbias`` diode. The run is ``signoff sim studies/holdoff_dac.toml dac_gmr
--corner tt,ss_hot,ff_cold --schematic`` (bench ``benches/dac_gmr.sp``).

Compliance
----------

The resistor's drop comes out of the output headroom. At code 31 on the
``hbias`` diode (1.26 V at ss_cold), the DAC gives 4.4024 uA at 3.0 V and
4.4038 uA at 3.3 V, 0.031% apart, where 1% is allowed (``signoff sim
studies/holdoff_dac.toml dac_compliance --corner ss_cold --schematic``).

Folding the resistors
---------------------

If you fold a strip differently, keep its body length within 0.1% of the
value above. A group's current moves by about half of its resistor's error,
so a bit 4 strip 1% long lowers the step from code 15 to code 16 by
0.09 LSB (``benches/dac_codes.sp`` at tt, no mismatch). The kit's end
contacts already add about 140 ohm to every strip, 0.18% of bit 4's, which
leaves that step at 0.988 LSB without mismatch.

Mismatch
--------

``make dac_mismatch`` runs 80 mismatch samples at tt with signoff's fixed
seeds (1 to 80), once on the DAC as designed and once on a copy with every
rppd shorted (``benches/short_dac_resistors.py`` joins each group's source
to ``vdd`` and leaves the shorted strips in place). Both copies draw the
same random numbers in the same order, so sample n of one run has the
transistor mismatch of sample n of the other (bit 0's steps in the two runs
correlate at 0.997). The bench
(``benches/dac_codes.sp``) loads the DAC as ``benches/dac_steps.sp`` does,
sets each code at DC and gives every step between adjacent codes in units
of that sample's mean step from code 0 to code 31.
``benches/dac_mismatch.py`` then prints the spread of every step.

.. list-table::
   :header-rows: 1

   * - Step (sigma over 80 samples)
     - With rppd
     - rppd shorted
   * - bit 0 alone (code 0 to 1, and every even code to the next)
     - 0.0116 LSB
     - 0.0298 LSB
   * - code 1 to 2 (and every carry into bit 1)
     - 0.0223 LSB
     - 0.0583 LSB
   * - code 3 to 4
     - 0.0367 LSB
     - 0.0955 LSB
   * - code 7 to 8
     - 0.0483 LSB
     - 0.1236 LSB
   * - code 15 to 16, the worst step
     - 0.0844 LSB
     - 0.2078 LSB

Every step is 2.5 to 2.6 times tighter with the resistors, somewhat more
than 1 + gm R (2.1 at tt). Over the same
samples the code 31 current has a sigma of 0.021 uA with the resistors and
0.056 uA without them, and the LSB current 0.49 nA and 1.3 nA.

The kit's rppd mismatch draws a sheet resistance term (1.5% over the
square root of the area in um2) and a width term (0.01 um over the square
root of the length in um) for every strip. ``benches/dac_resistors.sp``
places two strips of bit 0's geometry and two of bit 4's and reads their
values in each sample (``signoff sim studies/holdoff_dac.toml dac_resistors
--corner tt --schematic --samples 80``). In sample 1 the two unit strips
read 1.22289 and 1.22343 Mohm and the two bit 4 strips 76.772 and 76.581
kohm, where both pairs read 1.22388 Mohm and 76.633 kohm without mismatch.
Over 80 samples a unit strip spreads by 0.059% and a bit 4 strip by 0.24
to 0.27%, as the two terms predict (0.059% and 0.24%). Note that the kit
draws its terms with a mean of one standard deviation rather than zero,
so every strip is also offset by its own sigma. The two offsets nearly
cancel on a 0.5 um strip, and the unit strip's mean over the 80 samples is
within 0.003% of its nominal value.

Noise
-----

rppd makes thermal noise in ``.noise``. ``benches/dac_noise.sp`` compares
a unit strip on 1 nA with a plain resistor of the same value at 10 kHz:
both give 142.43 nV/rtHz at tt, a ratio of 0.99996 (``signoff sim
studies/holdoff_dac.toml dac_noise --corner tt --schematic``). The study's
configuration runs without KLU, which breaks ``.noise``. The DAC's output
noise on the ``hbias`` diode at code 31 is 530 uV rms from 100 Hz to
100 MHz in the same run.

In the whole circuit
--------------------

The models configuration now simulates the drawn DAC, extracted with each
group's fingers merged (``doc/cpu_pex.rst``), in every whole-circuit bench,
and the README gives its figures from the CI run. The table below was taken
before that, on this schematic with the drawn pixel and its extracted
wiring (``signoff sim signoff/gannet_quench.toml BENCH --corner CORNERS``).
Drawn, the DAC moves three figures: supply_step_shift to 1.67% at tt and
1.57% at ss_cold, dac_settled to 0.0079 LSB at ss_hot, and the supply
current to 66.4 uA, with the statistics lines now pulled up to 1.2 V (CI
run of c20cfca).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - dac_settled (at most 0.05 LSB)
     - model
     - 0.0006
     - 0.0016
     - 0.0008
     - 0.0007
   * - model_agreement (at most 5%)
     - model
     - 0.45%
     - 0.46%
     - 0.43%
     - 0.48%
   * - range_long (at least 60 ns), code 0
     - deadtime
     - 66.77 ns
     - 66.44 ns
     - 64.09 ns
     - 66.33 ns
   * - range_short (at most 25 ns), code 31
     - deadtime
     - 22.89 ns
     - 23.66 ns
     - 22.22 ns
     - 22.22 ns
   * - supply_step_shift (at most 2%)
     - supply_step
     - 0.98%
     - not run
     - 0.85%
     - not run
   * - supply_current (at most 100 uA)
     - supply
     - 71.9 uA
     - not run
     - not run
     - not run

The model bench fits 0.10009 uA a code and 13.005 base units at tt. On
the DAC alone (``signoff sim signoff/holdoff_dac.toml dac_steps --corner
tt,ss_hot,ff_cold --schematic``) the smallest step between adjacent codes
is 0.988 LSB or more, at code 15 to 16. With 8 mismatch samples at tt, the
calibrate bench's trimmed dead time is 38.91 to 40.39 ns (row
trimmed_deadtime, 37.6 to 42.4 ns).

Running the study
-----------------

Type::

   make dac_mismatch

It takes about 6 CPU-minutes (3 minutes on two cores) and writes its runs
under ``build/dac_mismatch``. The configuration, ``studies/holdoff_dac.toml``,
sits outside ``signoff/``, so CI never runs it. Its rows hold gm R to at
least 1, the compliance to 1% and the noise ratio to 5%, and print the
spreads.
