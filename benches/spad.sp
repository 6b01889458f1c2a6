* SPAD bench model
.include benches/counter.sp
* P+/N-well SPAD seen from its anode. The avalanche is a latch: a photon on
* `light` sets it while the excess bias is at least vtrig, and it clears when
* the sustained current (excess bias / rs) falls below ilatch. The current
* builds up with a 100 ps time constant and stops at once when the latch
* clears. `record` is the model's own avalanche count, in volts (1 V each).
* vtrig may be lowered to ilatch * rs for a bench that lets the SPAD fire at
* any excess bias that can sustain an avalanche; every other value is fixed.

.subckt spad cathode anode light record vbd=10 rs=500 cj=60f tbuild=100p ilatch=100u vtrig=2.25

* junction
cj cathode anode {cj}

* trigger and latching conditions
bexcess excess 0 v = v(cathode, anode) - {vbd}
aarmed [excess] [armed_d] spad_trigger
alive [excess] [alive_d] spad_sustain
alight [light] [light_d] spad_adc
aset [light_d armed_d] set_d spad_and
aclr alive_d clr_d spad_not
alatch set_d clr_d en_d null null aval_d aval_n spad_latch
aen en_d spad_one
aout [aval_d] [aval] spad_dac

* build-up, fast collapse when the latch clears
cbuild build 0 1f
bbuild 0 build i = v(aval) * (1 - v(build)) * {1f / tbuild} - (1 - v(aval)) * v(build) * 50u

* avalanche current through the series resistance
bav cathode anode i = v(aval) * v(build) * (v(excess) + sqrt(v(excess) * v(excess) + 1e-6)) / 2 / {rs}

* avalanche record
xrecord aval record edge_counter threshold=0.5

.model spad_adc adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model spad_trigger adc_bridge(in_low = {vtrig} in_high = {vtrig} rise_delay = 1p fall_delay = 1p)
.model spad_sustain adc_bridge(in_low = {ilatch * rs} in_high = {ilatch * rs} rise_delay = 1p fall_delay = 1p)
.model spad_and d_and(rise_delay = 1p fall_delay = 1p)
.model spad_not d_inverter(rise_delay = 1p fall_delay = 1p)
.model spad_dac dac_bridge(out_low = 0 out_high = 1 t_rise = 10p t_fall = 10p)
.model spad_one d_pullup(load = 0)
.model spad_latch d_srlatch(sr_delay = 1p enable_delay = 1p set_delay = 1p reset_delay = 1p
+ rise_delay = 1p fall_delay = 1p ic = 0)
.ends spad
