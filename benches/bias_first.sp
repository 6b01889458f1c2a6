bias_first: SPAD bias applied before the 3.3 V rail, a photon, then power-up
.include benches/spad.sp
.include benches/lines.sp

* SPAD bias from 0 to 40 ns, a photon at 200 ns, the 3.3 V rail from 500 ns
* The dead rail is held at 0 V by its source, so the current into it is read there.
.param t_bias = 40n t_dark = 200n t_vdd = 500n t_vddl = 520n t_ramp = 20n
.param t_photon = 1.5u t_end = 1.6u
.csparam t_dark = {t_dark} t_vdd = {t_vdd} t_photon = {t_photon}
vsupply vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd + t_ramp} {vdd})
vlogic vddl 0 pwl(0 0 {t_vddl} 0 {t_vddl + t_ramp} {vddl})
vbias cathode_src 0 pwl(0 0 {t_bias} 12.5)
rbias cathode_src cathode 50
cbias cathode 0 10p

* reference current, sunk from the DAC's reference diode once the 1.2 V rail is up
iref iref 0 pwl(0 0 {t_vddl} 0 {t_vddl + t_ramp} 1u)
rref iref 0 1g
cref iref 0 50f

* photon with the 3.3 V rail absent, then an isolated photon once powered
* The unpowered anode floats up to about 0.3 V, below the 2.25 V trigger, so the
* SPAD fires at any excess bias that sustains an avalanche, as a dark count would.
vlight light 0 pwl(0 0 {t_dark} 0 {t_dark + 10p} 1 {t_dark + 60p} 1 {t_dark + 70p} 0
+ {t_photon} 0 {t_photon + 10p} 1 {t_photon + 60p} 1 {t_photon + 70p} 0)
xspad cathode anode light record spad vtrig=0.05

* code 10 from the 1.2 V logic, through 1 kohm
vcode_low low_src 0 0
vcode_high high_src 0 {vddl}
rc0 low_src a0 1k
rc1 high_src a1 1k
rc2 low_src a2 1k
rc3 high_src a3 1k
rc4 low_src a4 1k
xup0 a0 b0 vddl vdd 0 level_up
xup1 a1 b1 vddl vdd 0 level_up
xup2 a2 b2 vddl vdd 0 level_up
xup3 a3 b3 vddl vdd 0 level_up
xup4 a4 b4 vddl vdd 0 level_up
xdac iref b0 b1 b2 b3 b4 hbias vdd 0 holdoff_dac

* pixel on the column bus, its receiver and the logic input
* The seven idle pixels of the column load col with about 70 fF, each 8.8 fF of
* its own extracted col track and the junctions of its transmission gate.
xpix anode hbias vdd 0 col rowline colline vdd 0 pixel
cbus col 0 70f
xrx col event vddl 0 level_down
xlogic event event_n vddl 0 rx_load

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

.subckt rx_load a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_load

.tran 1n {t_end} 0 0.25n
.save v(anode) v(cathode) v(record) v(xspad.aval) v(xspad.build) i(vsupply) v(vdd)

.control
run
let excess = v(cathode) - v(anode) - 10
let spad_ma = v(xspad.aval) * v(xspad.build) * (excess + abs(excess)) / 2 / 500 * 1000

* latched avalanche with the rail absent, over the 200 ns before power-up
let t_from = t_vdd - 200n
meas tran dead_rail avg i(vsupply) from=$&t_from to=$&t_vdd
meas tran anode_dead avg v(anode) from=$&t_from to=$&t_vdd
meas tran spad_dead avg spad_ma from=$&t_from to=$&t_vdd
meas tran spad_peak max spad_ma from=$&t_dark to=$&t_vdd
meas tran count_dead find v(record) at=$&t_vdd

* avalanche stopped and pixel armed again, counted from the start of the rail
meas tran stopped when v(xspad.aval)=0.5 fall=1 from=$&t_vdd
meas tran armed_again when excess=2.25 rise=1 from=$&stopped

* isolated photon after power-up
meas tran onset when v(xspad.aval)=0.5 rise=1 from=$&t_photon
meas tran armed when excess=2.25 rise=1 from=$&onset
meas tran count_end find v(record) at=1.599u

* one avalanche with the rail absent, one after power-up, or no figure
if count_dead = 1 & count_end = 2
  let dead_rail_ma = dead_rail * 1000
  let stop_ns = (stopped - t_vdd) * 1e9
  let rearm_ns = (armed_again - t_vdd) * 1e9
  let deadtime_ns = (armed - onset) * 1e9
  echo "dead_rail_ma = $&dead_rail_ma"
  echo "anode_dead_v = $&anode_dead"
  echo "spad_dead_ma = $&spad_dead"
  echo "spad_peak_ma = $&spad_peak"
  echo "stop_ns = $&stop_ns"
  echo "rearm_ns = $&rearm_ns"
  echo "deadtime_ns = $&deadtime_ns"
end
echo "avalanches = $&count_end"
.endc
.end
