* Hold-off current DAC

.subckt holdoff_dac iref b0 b1 b2 b3 b4 iout vdd vss
.param unitw=0.5u unitl=3u

* Mirror the reference and bias the cascodes
* Each group of mirror units is one device of the group's width. The kit
* scales mismatch with area, so a group draws the spread of its units' sum.
* A group's fingers are its 0.5 um units as drawn, because a single wide
* device carries more current per width than the 0.5 um unit of bit 0.
xmref gate gate vdd vdd sg13_hv_pmos w={10 * unitw} l={unitl} ng=10
xcref iref iref gate vdd sg13_hv_pmos w=1.5u l=0.5u

* Add the fixed base of 13 units
xmbase dbase gate vdd vdd sg13_hv_pmos w={13 * unitw} l={unitl} ng=13
xcbase iout iref dbase vdd sg13_hv_pmos w=1.95u l=0.5u

* Pull an off bit's cascode drain to vdd, so its units leave saturation at
* the edge and not over tens of ns as their own current charges the node.
* Return the channel charge of switching units through a dummy on each bit
* line, because the 1 uA reference alone takes over 150 ns to resupply it.

* Switch bit 0 (1 unit)
xmbit0 dbit0 gate vdd vdd sg13_hv_pmos w={1 * unitw} l={unitl} ng=1
xcbit0 obit0 iref dbit0 vdd sg13_hv_pmos w=0.3u l=1u
xsbit0 obit0 b0 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit0 obit0 b0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit0 b0 gate b0 vdd sg13_hv_pmos w={1 * 0.5u} l=1.1u

* Switch bit 1 (2 units)
xmbit1 dbit1 gate vdd vdd sg13_hv_pmos w={2 * unitw} l={unitl} ng=2
xcbit1 obit1 iref dbit1 vdd sg13_hv_pmos w=0.3u l=0.5u
xsbit1 obit1 b1 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit1 obit1 b1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit1 b1 gate b1 vdd sg13_hv_pmos w={2 * 0.5u} l=1.1u

* Switch bit 2 (4 units)
xmbit2 dbit2 gate vdd vdd sg13_hv_pmos w={4 * unitw} l={unitl} ng=4
xcbit2 obit2 iref dbit2 vdd sg13_hv_pmos w=0.6u l=0.5u
xsbit2 obit2 b2 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit2 obit2 b2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit2 b2 gate b2 vdd sg13_hv_pmos w={4 * 0.5u} l=1.1u

* Switch bit 3 (8 units)
xmbit3 dbit3 gate vdd vdd sg13_hv_pmos w={8 * unitw} l={unitl} ng=8
xcbit3 obit3 iref dbit3 vdd sg13_hv_pmos w=1.2u l=0.5u
xsbit3 obit3 b3 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit3 obit3 b3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit3 b3 gate b3 vdd sg13_hv_pmos w={8 * 0.5u} l=1.1u

* Switch bit 4 (16 units)
xmbit4 dbit4 gate vdd vdd sg13_hv_pmos w={16 * unitw} l={unitl} ng=16
xcbit4 obit4 iref dbit4 vdd sg13_hv_pmos w=2.4u l=0.5u
xsbit4 obit4 b4 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit4 obit4 b4 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit4 b4 gate b4 vdd sg13_hv_pmos w={16 * 0.5u} l=1.1u

.ends holdoff_dac
