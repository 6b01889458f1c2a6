* trim_search count and done as voltages, for a deck that reads them with meas
* Included after benches/trim_logic.sp. The trim bench reads them from its digital record
* instead, so that their edges add no solver breakpoints there.
a_trim_readout
+ [d_done d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8]
+ [done_drive count0_drive count1_drive count2_drive count3_drive count4_drive
+  count5_drive count6_drive count7_drive count8_drive]
+ trim_out_bridge

* drive through a source resistance
r_trim_done done_drive done 1k
r_trim_count0 count0_drive count0 1k
r_trim_count1 count1_drive count1 1k
r_trim_count2 count2_drive count2 1k
r_trim_count3 count3_drive count3 1k
r_trim_count4 count4_drive count4 1k
r_trim_count5 count5_drive count5 1k
r_trim_count6 count6_drive count6 1k
r_trim_count7 count7_drive count7 1k
r_trim_count8 count8_drive count8 1k
