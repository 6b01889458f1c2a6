* Column of eight pixels
.subckt column anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ hbias0 hbias1 hbias2 hbias3 hbias4 hbias5 hbias6 hbias7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ row0 row1 row2 row3 row4 row5 row6 row7 colline event vddl vdd vss

* pixels, position 0 at the foot of the bus
xpix0 anode0 hbias0 sel0 sel_n0 bus0 row0 colline vdd vss pixel
xpix1 anode1 hbias1 sel1 sel_n1 bus1 row1 colline vdd vss pixel
xpix2 anode2 hbias2 sel2 sel_n2 bus2 row2 colline vdd vss pixel
xpix3 anode3 hbias3 sel3 sel_n3 bus3 row3 colline vdd vss pixel
xpix4 anode4 hbias4 sel4 sel_n4 bus4 row4 colline vdd vss pixel
xpix5 anode5 hbias5 sel5 sel_n5 bus5 row5 colline vdd vss pixel
xpix6 anode6 hbias6 sel6 sel_n6 bus6 row6 colline vdd vss pixel
xpix7 anode7 hbias7 sel7 sel_n7 bus7 row7 colline vdd vss pixel

* bus wire, an estimated 0.1 fF/um and 0.1 ohm/sq on 32 um segments 0.3 um wide
cbus0 bus0 vss 3.2f
cbus1 bus1 vss 3.2f
cbus2 bus2 vss 3.2f
cbus3 bus3 vss 3.2f
cbus4 bus4 vss 3.2f
cbus5 bus5 vss 3.2f
cbus6 bus6 vss 3.2f
cbus7 bus7 vss 3.2f
rbus0 bus0 bus1 11
rbus1 bus1 bus2 11
rbus2 bus2 bus3 11
rbus3 bus3 bus4 11
rbus4 bus4 bus5 11
rbus5 bus5 bus6 11
rbus6 bus6 bus7 11

* receiver at the foot
xrx bus0 event vddl vdd vss level_down
.ends column
