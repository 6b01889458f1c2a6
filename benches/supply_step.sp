supply_step: dead time at code 10 with a 100 mV supply step in mid-ramp
.include benches/spad.sp
.include benches/lines.sp

* photons at 1 us, 1.2 us and 1.5 us, the 3.3 V rail stepped 20 ns after the last two
.param t_first = 1u t_up = 1.2u t_down = 1.5u t_end = 1.7u
.param t_step = 20n t_edge = 1n t_hold = 130n step = 0.1
.csparam t_first = {t_first} t_up = {t_up} t_down = {t_down}
.csparam t_step = {t_step} t_edge = {t_edge} step = {step}

* power-up order as in the other benches, then the two steps
* The rail stays stiff, so the step reaches every block at once with its 1 ns edge.
* Each step is undone 130 ns later, long after the pixel has re-armed.
.param t_vdd = 20n t_vddl = 40n t_bias = 80n
vsupply vdd 0 pwl(0 0 {t_vdd} {vdd}
+ {t_up + t_step} {vdd} {t_up + t_step + t_edge} {vdd + step}
+ {t_up + t_step + t_hold} {vdd + step} {t_up + t_step + t_hold + t_edge} {vdd}
+ {t_down + t_step} {vdd} {t_down + t_step + t_edge} {vdd - step}
+ {t_down + t_step + t_hold} {vdd - step} {t_down + t_step + t_hold + t_edge} {vdd})
vlogic vddl 0 pwl(0 0 {t_vdd} 0 {t_vddl} {vddl})
vbias cathode_src 0 pwl(0 0 {t_vddl} 0 {t_bias} 12.5)
rbias cathode_src cathode 50
cbias cathode 0 10p

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* isolated photons
vlight light 0 pwl(0 0 {t_first} 0 {t_first + 10p} 1 {t_first + 60p} 1 {t_first + 70p} 0
+ {t_up} 0 {t_up + 10p} 1 {t_up + 60p} 1 {t_up + 70p} 0
+ {t_down} 0 {t_down + 10p} 1 {t_down + 60p} 1 {t_down + 70p} 0)
xspad cathode anode light record spad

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

.tran 1n {t_end}
.save v(anode) v(cathode) v(record) v(xspad.aval) v(vdd)

.control
* run without a step cap, at xtrtol 3
set xtrtol=3
run
let excess = v(cathode) - v(anode) - 10

* onset to excess bias back at 2.25 V, for each photon
meas tran onset_flat when v(xspad.aval)=0.5 rise=1 from=$&t_first
meas tran armed_flat when excess=2.25 rise=1 from=$&onset_flat
meas tran onset_up when v(xspad.aval)=0.5 rise=1 from=$&t_up
meas tran armed_up when excess=2.25 rise=1 from=$&onset_up
meas tran onset_down when v(xspad.aval)=0.5 rise=1 from=$&t_down
meas tran armed_down when excess=2.25 rise=1 from=$&onset_down
meas tran count find v(record) at=1.699u

* read the rail before each step and after its edge
let t_before_up = t_up + t_step - 1n
let t_after_up = t_up + t_step + t_edge + 1n
let t_before_down = t_down + t_step - 1n
let t_after_down = t_down + t_step + t_edge + 1n
meas tran rail_before_up find v(vdd) at=$&t_before_up
meas tran rail_after_up find v(vdd) at=$&t_after_up
meas tran rail_before_down find v(vdd) at=$&t_before_down
meas tran rail_after_down find v(vdd) at=$&t_after_down

* dead times, and where each step fell in its ramp
let deadtime_ns = (armed_flat - onset_flat) * 1e9
let step_up_ns = (armed_up - onset_up) * 1e9
let step_down_ns = (armed_down - onset_down) * 1e9
let lead_up_ns = (t_up + t_step - onset_up) * 1e9
let lead_down_ns = (t_down + t_step - onset_down) * 1e9
let rise_mv = (rail_after_up - rail_before_up) * 1e3
let drop_mv = (rail_before_down - rail_after_down) * 1e3
echo "lead_up_ns = $&lead_up_ns"
echo "lead_down_ns = $&lead_down_ns"
echo "rail_rise_mv = $&rise_mv"
echo "rail_drop_mv = $&drop_mv"

* three avalanches, and both steps inside their ramps, or no figure
let in_ramp = (step_up_ns gt lead_up_ns + 2) * (step_down_ns gt lead_down_ns + 2)
let steps_made = (abs(rise_mv - step * 1e3) lt 1) * (abs(drop_mv - step * 1e3) lt 1)
if count = 3 & in_ramp = 1 & steps_made = 1
  let shift_up = abs(step_up_ns - deadtime_ns)
  let shift_down = abs(step_down_ns - deadtime_ns)
  let shift_ns = shift_up
  if shift_down gt shift_up
    let shift_ns = shift_down
  end
  let step_shift_pct = shift_ns / deadtime_ns * 100
  let step_ps_per_mv = shift_ns * 1e3 / (step * 1e3)
  echo "deadtime_ns = $&deadtime_ns"
  echo "step_up_ns = $&step_up_ns"
  echo "step_down_ns = $&step_down_ns"
  echo "step_shift_pct = $&step_shift_pct"
  echo "step_ps_per_mv = $&step_ps_per_mv"
end
echo "avalanches = $&count"
.endc
.end
