* Column of eight pixels
.subckt column anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ hbias0 hbias1 hbias2 hbias3 hbias4 hbias5 hbias6 hbias7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ row0 row1 row2 row3 row4 row5 row6 row7 colline event vddl vdd vss

* pixels, position 0 at the foot of the bus
xpix0 anode0 hbias0 sel0 sel_n0 bus row0 colline vdd vss pixel
xpix1 anode1 hbias1 sel1 sel_n1 bus row1 colline vdd vss pixel
xpix2 anode2 hbias2 sel2 sel_n2 bus row2 colline vdd vss pixel
xpix3 anode3 hbias3 sel3 sel_n3 bus row3 colline vdd vss pixel
xpix4 anode4 hbias4 sel4 sel_n4 bus row4 colline vdd vss pixel
xpix5 anode5 hbias5 sel5 sel_n5 bus row5 colline vdd vss pixel
xpix6 anode6 hbias6 sel6 sel_n6 bus row6 colline vdd vss pixel
xpix7 anode7 hbias7 sel7 sel_n7 bus row7 colline vdd vss pixel

* bus wire past the foot pixel
* The pixels abut, so their own col tracks form the bus and come with their layout.
* Only the run from the foot pixel's edge to the receiver lies outside them, an
* estimated 20 um of Metal3 at 0.1 fF/um.
cfoot bus vss 2f

* receiver at the foot
xrx bus event vddl vss level_down
.ends column
