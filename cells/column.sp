* Column of eight pixels

* One pixel with its own hold-off DAC
.subckt column_channel anode iref b0 b1 b2 b3 b4 sel sel_n col rowline colline vdd vss
xdac iref b0 b1 b2 b3 b4 hbias vdd vss holdoff_dac
xpix anode hbias sel sel_n col rowline colline vdd vss pixel
.ends column_channel

.subckt column anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 b0 b1 b2 b3 b4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ row0 row1 row2 row3 row4 row5 row6 row7 colline event vddl vdd vss

* channels, position 0 at the foot of the bus
xch0 anode0 iref0 b0 b1 b2 b3 b4 sel0 sel_n0 bus row0 colline vdd vss column_channel
xch1 anode1 iref1 b0 b1 b2 b3 b4 sel1 sel_n1 bus row1 colline vdd vss column_channel
xch2 anode2 iref2 b0 b1 b2 b3 b4 sel2 sel_n2 bus row2 colline vdd vss column_channel
xch3 anode3 iref3 b0 b1 b2 b3 b4 sel3 sel_n3 bus row3 colline vdd vss column_channel
xch4 anode4 iref4 b0 b1 b2 b3 b4 sel4 sel_n4 bus row4 colline vdd vss column_channel
xch5 anode5 iref5 b0 b1 b2 b3 b4 sel5 sel_n5 bus row5 colline vdd vss column_channel
xch6 anode6 iref6 b0 b1 b2 b3 b4 sel6 sel_n6 bus row6 colline vdd vss column_channel
xch7 anode7 iref7 b0 b1 b2 b3 b4 sel7 sel_n7 bus row7 colline vdd vss column_channel

* bus wire past the foot pixel
* The pixels abut, so their own col tracks form the bus and come with their layout.
* Only the run from the foot pixel's edge to the receiver lies outside them, an
* estimated 20 um of Metal3 at 0.1 fF/um.
cfoot bus vss 2f

* receiver at the foot
xrx bus event vddl vss level_down
.ends column
