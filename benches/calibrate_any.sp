calibrate_any: trim search replayed on one mismatch sample, SPAD firing at any sustainable excess bias
* Under light that stays on, such a SPAD fires again as soon as the reset has
* brought the excess bias up to ilatch times rs.
.param spad_vtrig = 0.05
.include benches/calibrate_search.sp
.end
