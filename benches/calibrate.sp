calibrate: trim search replayed on the transistors of one mismatch sample
* SPAD that fires only at 2.25 V of excess bias, which defines the dead time
.param spad_vtrig = 2.25
.include benches/calibrate_search.sp
.end
