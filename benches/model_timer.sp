* model: pixel timer on bench hold-off currents
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* step the hold-off current up, one isolated photon each, then down for the light
* The source carries the DAC's output resistance and capacitance. hbias and the timer
* mirror take about 80 ns to settle within 0.1% after a rising step and longer after a
* falling one, so each photon waits 100 ns after its step and the light 130 ns.
.param i0 = 1.3u i1 = 1.8u i2 = 3.2u i3 = 4.4u i4 = 2.4u
.param t_photon0 = 350n t_photon1 = 540n t_photon2 = 710n t_photon3 = 855n t_light = 1020n
.param t_lead = 100n t_fall = 130n t_ramp = 5n t_end = {t_light + 140n}
.csparam i0 = {i0} i1 = {i1} i2 = {i2} i3 = {i3} i4 = {i4}
.csparam t_photon0 = {t_photon0} t_photon1 = {t_photon1} t_photon2 = {t_photon2}
.csparam t_photon3 = {t_photon3} t_light = {t_light} t_end = {t_end}
.csparam half_vddl = {vddl / 2}
ihold vdd hbias pwl(0 0 {t_vdd} 0 {t_vddl} {i0}
+ {t_photon1 - t_lead} {i0} {t_photon1 - t_lead + t_ramp} {i1}
+ {t_photon2 - t_lead} {i1} {t_photon2 - t_lead + t_ramp} {i2}
+ {t_photon3 - t_lead} {i2} {t_photon3 - t_lead + t_ramp} {i3}
+ {t_light - t_fall} {i3} {t_light - t_fall + t_ramp} {i4})
rhold hbias 0 1g
chold hbias 0 50f

* fire four photons, then saturating light
* The first avalanche under the light is an isolated one at i4, since the pixel waits
* armed at full excess bias.
vphoton photon 0 pwl(0 0
+ {t_photon0} 0 {t_photon0 + 10p} 1 {t_photon0 + 60p} 1 {t_photon0 + 70p} 0
+ {t_photon1} 0 {t_photon1 + 10p} 1 {t_photon1 + 60p} 1 {t_photon1 + 70p} 0
+ {t_photon2} 0 {t_photon2 + 10p} 1 {t_photon2 + 60p} 1 {t_photon2 + 70p} 0
+ {t_photon3} 0 {t_photon3 + 10p} 1 {t_photon3 + 60p} 1 {t_photon3 + 70p} 0)
vsat sat 0 pwl(0 0 {t_light} 0 {t_light + 10p} 1)
blight light 0 v = max(v(photon), v(sat))
xspad cathode anode light record spad

* pixel, selected onto the column bus and its receiver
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
.save v(anode) v(cathode) v(record) v(xspad.aval) v(event)

.control
run
let excess = v(cathode) - v(anode) - 10
let currents = vector(5)
let currents[0] = i0
let currents[1] = i1
let currents[2] = i2
let currents[3] = i3
let currents[4] = i4
let starts = vector(5)
let starts[0] = t_photon0
let starts[1] = t_photon1
let starts[2] = t_photon2
let starts[3] = t_photon3
let starts[4] = t_light

* time each isolated avalanche
let k = 0
while k < 5
  let t_from = starts[k]
  let current_ua = currents[k] * 1e6
  meas tran onset when v(xspad.aval)=0.5 rise=1 from=$&t_from
  meas tran quenched when excess=0 fall=1 from=$&onset
  meas tran armed when excess=2.25 rise=1 from=$&quenched
  meas tran event_on when v(event)=$&half_vddl rise=1 from=$&onset
  meas tran event_off when v(event)=$&half_vddl fall=1 from=$&event_on
  let deadtime_ns = (armed - onset) * 1e9
  let quench_ns = (quenched - onset) * 1e9
  let path_ns = (event_on - onset) * 1e9
  let width_ns = (event_off - event_on) * 1e9
  echo "photon: index $&k current_ua $&current_ua deadtime_ns $&deadtime_ns quench_ns $&quench_ns path_ns $&path_ns width_ns $&width_ns"
  let k = k + 1
end

* take the saturating period from the second to the fourth avalanche under the light
meas tran sat2 when v(xspad.aval)=0.5 rise=2 from=$&t_light
meas tran sat4 when v(xspad.aval)=0.5 rise=4 from=$&t_light
let period_ns = (sat4 - sat2) / 2 * 1e9
let t_last = t_end - 1n
meas tran isolated find v(record) at=$&t_light
meas tran total find v(record) at=$&t_last
echo "saturated: period_ns $&period_ns"
echo "avalanches: isolated $&isolated total $&total"
.endc
.end
