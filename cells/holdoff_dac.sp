* Hold-off current DAC

.subckt holdoff_dac iref b0 b1 b2 b3 b4 iout vdd vss
.param unitw=0.5u unitl=3u resw=0.5u resl=390u

* Mirror the reference and bias the cascodes
* The reference diode takes m=10 and so one mismatch draw, because its error
* is a gain error common to every code.
xrref vdd sref vdd rppd w={resw} l={resl/10}
xmref gate gate sref vdd sg13_hv_pmos w={unitw} l={unitl} m=10
xcref iref iref gate vdd sg13_hv_pmos w=1.5u l=0.5u

* Add the fixed base of 13 units
xrbase_1 vdd sbase_1 vdd rppd w={resw} l={resl}
xmbase_1 dbase gate sbase_1 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_2 vdd sbase_2 vdd rppd w={resw} l={resl}
xmbase_2 dbase gate sbase_2 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_3 vdd sbase_3 vdd rppd w={resw} l={resl}
xmbase_3 dbase gate sbase_3 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_4 vdd sbase_4 vdd rppd w={resw} l={resl}
xmbase_4 dbase gate sbase_4 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_5 vdd sbase_5 vdd rppd w={resw} l={resl}
xmbase_5 dbase gate sbase_5 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_6 vdd sbase_6 vdd rppd w={resw} l={resl}
xmbase_6 dbase gate sbase_6 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_7 vdd sbase_7 vdd rppd w={resw} l={resl}
xmbase_7 dbase gate sbase_7 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_8 vdd sbase_8 vdd rppd w={resw} l={resl}
xmbase_8 dbase gate sbase_8 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_9 vdd sbase_9 vdd rppd w={resw} l={resl}
xmbase_9 dbase gate sbase_9 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_10 vdd sbase_10 vdd rppd w={resw} l={resl}
xmbase_10 dbase gate sbase_10 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_11 vdd sbase_11 vdd rppd w={resw} l={resl}
xmbase_11 dbase gate sbase_11 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_12 vdd sbase_12 vdd rppd w={resw} l={resl}
xmbase_12 dbase gate sbase_12 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbase_13 vdd sbase_13 vdd rppd w={resw} l={resl}
xmbase_13 dbase gate sbase_13 vdd sg13_hv_pmos w={unitw} l={unitl}
xcbase iout iref dbase vdd sg13_hv_pmos w=1.95u l=0.5u

* Pull an off bit's cascode drain to vdd, so its units leave saturation at
* the edge and not over tens of ns as their own current charges the node.
* Return the channel charge of switching units through a dummy on each bit
* line, because the 1 uA reference alone takes over 150 ns to resupply it.

* Switch bit 0 (1 unit)
xrbit0_1 vdd sbit0_1 vdd rppd w={resw} l={resl}
xmbit0_1 dbit0 gate sbit0_1 vdd sg13_hv_pmos w={unitw} l={unitl}
xcbit0 obit0 iref dbit0 vdd sg13_hv_pmos w=0.3u l=1u
xsbit0 obit0 b0 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit0 obit0 b0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit0 b0 gate b0 vdd sg13_hv_pmos w=0.5u l=1.1u m=1

* Switch bit 1 (2 units)
xrbit1_1 vdd sbit1_1 vdd rppd w={resw} l={resl}
xmbit1_1 dbit1 gate sbit1_1 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit1_2 vdd sbit1_2 vdd rppd w={resw} l={resl}
xmbit1_2 dbit1 gate sbit1_2 vdd sg13_hv_pmos w={unitw} l={unitl}
xcbit1 obit1 iref dbit1 vdd sg13_hv_pmos w=0.3u l=0.5u
xsbit1 obit1 b1 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit1 obit1 b1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit1 b1 gate b1 vdd sg13_hv_pmos w=0.5u l=1.1u m=2

* Switch bit 2 (4 units)
xrbit2_1 vdd sbit2_1 vdd rppd w={resw} l={resl}
xmbit2_1 dbit2 gate sbit2_1 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit2_2 vdd sbit2_2 vdd rppd w={resw} l={resl}
xmbit2_2 dbit2 gate sbit2_2 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit2_3 vdd sbit2_3 vdd rppd w={resw} l={resl}
xmbit2_3 dbit2 gate sbit2_3 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit2_4 vdd sbit2_4 vdd rppd w={resw} l={resl}
xmbit2_4 dbit2 gate sbit2_4 vdd sg13_hv_pmos w={unitw} l={unitl}
xcbit2 obit2 iref dbit2 vdd sg13_hv_pmos w=0.6u l=0.5u
xsbit2 obit2 b2 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit2 obit2 b2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit2 b2 gate b2 vdd sg13_hv_pmos w=0.5u l=1.1u m=4

* Switch bit 3 (8 units)
xrbit3_1 vdd sbit3_1 vdd rppd w={resw} l={resl}
xmbit3_1 dbit3 gate sbit3_1 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit3_2 vdd sbit3_2 vdd rppd w={resw} l={resl}
xmbit3_2 dbit3 gate sbit3_2 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit3_3 vdd sbit3_3 vdd rppd w={resw} l={resl}
xmbit3_3 dbit3 gate sbit3_3 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit3_4 vdd sbit3_4 vdd rppd w={resw} l={resl}
xmbit3_4 dbit3 gate sbit3_4 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit3_5 vdd sbit3_5 vdd rppd w={resw} l={resl}
xmbit3_5 dbit3 gate sbit3_5 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit3_6 vdd sbit3_6 vdd rppd w={resw} l={resl}
xmbit3_6 dbit3 gate sbit3_6 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit3_7 vdd sbit3_7 vdd rppd w={resw} l={resl}
xmbit3_7 dbit3 gate sbit3_7 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit3_8 vdd sbit3_8 vdd rppd w={resw} l={resl}
xmbit3_8 dbit3 gate sbit3_8 vdd sg13_hv_pmos w={unitw} l={unitl}
xcbit3 obit3 iref dbit3 vdd sg13_hv_pmos w=1.2u l=0.5u
xsbit3 obit3 b3 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit3 obit3 b3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit3 b3 gate b3 vdd sg13_hv_pmos w=0.5u l=1.1u m=8

* Switch bit 4 (16 units)
xrbit4_1 vdd sbit4_1 vdd rppd w={resw} l={resl}
xmbit4_1 dbit4 gate sbit4_1 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_2 vdd sbit4_2 vdd rppd w={resw} l={resl}
xmbit4_2 dbit4 gate sbit4_2 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_3 vdd sbit4_3 vdd rppd w={resw} l={resl}
xmbit4_3 dbit4 gate sbit4_3 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_4 vdd sbit4_4 vdd rppd w={resw} l={resl}
xmbit4_4 dbit4 gate sbit4_4 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_5 vdd sbit4_5 vdd rppd w={resw} l={resl}
xmbit4_5 dbit4 gate sbit4_5 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_6 vdd sbit4_6 vdd rppd w={resw} l={resl}
xmbit4_6 dbit4 gate sbit4_6 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_7 vdd sbit4_7 vdd rppd w={resw} l={resl}
xmbit4_7 dbit4 gate sbit4_7 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_8 vdd sbit4_8 vdd rppd w={resw} l={resl}
xmbit4_8 dbit4 gate sbit4_8 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_9 vdd sbit4_9 vdd rppd w={resw} l={resl}
xmbit4_9 dbit4 gate sbit4_9 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_10 vdd sbit4_10 vdd rppd w={resw} l={resl}
xmbit4_10 dbit4 gate sbit4_10 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_11 vdd sbit4_11 vdd rppd w={resw} l={resl}
xmbit4_11 dbit4 gate sbit4_11 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_12 vdd sbit4_12 vdd rppd w={resw} l={resl}
xmbit4_12 dbit4 gate sbit4_12 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_13 vdd sbit4_13 vdd rppd w={resw} l={resl}
xmbit4_13 dbit4 gate sbit4_13 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_14 vdd sbit4_14 vdd rppd w={resw} l={resl}
xmbit4_14 dbit4 gate sbit4_14 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_15 vdd sbit4_15 vdd rppd w={resw} l={resl}
xmbit4_15 dbit4 gate sbit4_15 vdd sg13_hv_pmos w={unitw} l={unitl}
xrbit4_16 vdd sbit4_16 vdd rppd w={resw} l={resl}
xmbit4_16 dbit4 gate sbit4_16 vdd sg13_hv_pmos w={unitw} l={unitl}
xcbit4 obit4 iref dbit4 vdd sg13_hv_pmos w=2.4u l=0.5u
xsbit4 obit4 b4 iout vss sg13_hv_nmos w=0.5u l=0.5u
xpbit4 obit4 b4 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xkbit4 b4 gate b4 vdd sg13_hv_pmos w=0.5u l=1.1u m=16

.ends holdoff_dac
