* Hold-off current DAC

.subckt holdoff_dac iref b0 b1 b2 b3 b4 iout vdd vss
.param unitw=0.5u unitl=3u

* Degenerate every mirror group
* Each group has one rppd from vdd to its sources, of the unit resistor divided
* by the group's units. The unit resistor is 2410 um of 0.5 um strip (1.22 Mohm
* at tt), whose 123 mV drop gives the unit gm R of 1.05 at ss_hot. The strips
* lie in the n-well with their bodies on vdd, folded in segments of 37 to 60 um.
* To fold one otherwise, keep its (b + 1) l + 0.727 um b within 0.1%, because
* bit 4's strip 1% long lowers the step from code 15 to code 16 by 0.09 LSB.
xrref vdd sref vdd rppd w=0.5u l=59.705u b=3
xrbase vdd sbase vdd rppd w=0.5u l=45.8u b=3
xrbit0 vdd sbit0 vdd rppd w=0.5u l=59.535u b=39
xrbit1 vdd sbit1 vdd rppd w=0.5u l=59.555u b=19
xrbit2 vdd sbit2 vdd rppd w=0.5u l=59.595u b=9
xrbit3 vdd sbit3 vdd rppd w=0.5u l=49.6u b=5
xrbit4 vdd sbit4 vdd rppd w=0.5u l=37.115u b=3

* Mirror the reference and bias the cascodes
* A group's fingers are its 0.5 um units as drawn, because a single wide
* device carries more current per width than the 0.5 um unit of bit 0.
xmref gate gate sref vdd sg13_hv_pmos w={10 * unitw} l={unitl} ng=10
xcref iref iref gate vdd sg13_hv_pmos w=1.5u l=0.5u

* Add the fixed base of 13 units
xmbase dbase gate sbase vdd sg13_hv_pmos w={13 * unitw} l={unitl} ng=13
xcbase iout iref dbase vdd sg13_hv_pmos w=1.95u l=0.5u

* Steer each bit to iout or to vss
* The units of a bit conduct at every code, so their sources never move. A unit
* that turned off had to pull its source down 123 mV through its resistor at
* each turn-on, which kicked the mirror gate, and the gate then settled through
* the degenerated reference for several hundred ns. The dump PMOS holds an off
* bit's obit 0.1 to 0.4 V above iout, where its cascode stays saturated.

* Switch bit 0 (1 unit)
xmbit0 dbit0 gate sbit0 vdd sg13_hv_pmos w={1 * unitw} l={unitl} ng=1
xcbit0 obit0 iref dbit0 vdd sg13_hv_pmos w=0.3u l=1u
xsbit0 obit0 b0 iout vss sg13_hv_nmos w=0.5u l=0.5u
xdump0 vss b0 obit0 vdd sg13_hv_pmos w=0.5u l=0.5u

* Switch bit 1 (2 units)
xmbit1 dbit1 gate sbit1 vdd sg13_hv_pmos w={2 * unitw} l={unitl} ng=2
xcbit1 obit1 iref dbit1 vdd sg13_hv_pmos w=0.3u l=0.5u
xsbit1 obit1 b1 iout vss sg13_hv_nmos w=0.5u l=0.5u
xdump1 vss b1 obit1 vdd sg13_hv_pmos w=0.5u l=0.5u

* Switch bit 2 (4 units)
xmbit2 dbit2 gate sbit2 vdd sg13_hv_pmos w={4 * unitw} l={unitl} ng=4
xcbit2 obit2 iref dbit2 vdd sg13_hv_pmos w=0.6u l=0.5u
xsbit2 obit2 b2 iout vss sg13_hv_nmos w=0.5u l=0.5u
xdump2 vss b2 obit2 vdd sg13_hv_pmos w=0.5u l=0.5u

* Switch bit 3 (8 units)
xmbit3 dbit3 gate sbit3 vdd sg13_hv_pmos w={8 * unitw} l={unitl} ng=8
xcbit3 obit3 iref dbit3 vdd sg13_hv_pmos w=1.2u l=0.5u
xsbit3 obit3 b3 iout vss sg13_hv_nmos w=0.5u l=0.5u
xdump3 vss b3 obit3 vdd sg13_hv_pmos w=0.5u l=0.5u

* Switch bit 4 (16 units)
xmbit4 dbit4 gate sbit4 vdd sg13_hv_pmos w={16 * unitw} l={unitl} ng=16
xcbit4 obit4 iref dbit4 vdd sg13_hv_pmos w=2.4u l=0.5u
xsbit4 obit4 b4 iout vss sg13_hv_nmos w=0.5u l=0.5u
xdump4 vss b4 obit4 vdd sg13_hv_pmos w=0.5u l=0.5u

.ends holdoff_dac
