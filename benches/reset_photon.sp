reset_photon: photons swept through the reset, SPAD firing at any sustainable excess bias
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* 100 ps photons every 370 ps from 1 us to 1.4 us, so that they land at every
* phase of the reset, then light that stays on for 100 ns, which fires the SPAD
* as each reset begins
.param t_on = 1u t_off = 1.4u t_dark = 1.5u t_end = 1.66u
.csparam t_on = {t_on} t_off = {t_off} t_end = {t_end}
vtrain train 0 pulse(0 1 {t_on} 10p 10p 100p 370p 1081)
vsteady steady 0 pwl(0 0 {t_off} 0 {t_off + 10p} 1 {t_dark} 1 {t_dark + 10p} 0)
blight light 0 v = max(v(train), v(steady))
xspad cathode anode light record spad vtrig=0.05

* hold-off bias at code 10, bits tied through 10 kohm
xdac iref b0 b1 b2 b3 b4 hbias vdd 0 holdoff_dac
rb0 b0 0 10k
rb1 b1 vdd 10k
rb2 b2 0 10k
rb3 b3 vdd 10k
rb4 b4 0 10k

* pixel, selected onto the column bus and its receiver
* The seven idle pixels of the column load col with about 70 fF, each 8.8 fF of
* its own extracted col track and the junctions of its transmission gate.
xpix anode hbias vdd 0 col rowline colline vdd 0 pixel
cbus col 0 70f
xrx col event vddl 0 level_down
xlogic event event_n vddl 0 rx_load
xevents event event_count edge_counter threshold=0.6

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

* slow current ramp into the armed anode, which the pair turns into a voltage
* ramp of about 0.04 V/ns, for the static sense trip
itrip 0 anode pwl(0 0 750n 0 800n 1.5m 800.1n 0)

.subckt rx_load a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_load

.tran 1n {t_end} 0 0.25n
.save v(anode) v(cathode) v(record) v(event_count) v(xspad.aval) v(xspad.build) v(xpix.hold) v(xpix.sn)
+ v(xpix.sw) v(vdd)

.control
run
let excess = v(cathode) - v(anode) - 10
let current_ma = v(xspad.aval) * v(xspad.build) * (excess + abs(excess)) / 2 / 500 * 1000

* static sense trip on the slow ramp
meas tran rail_trip find v(vdd) at=750n
let half_trip = rail_trip / 2
meas tran trip_v find v(anode) when v(xpix.sn)=$&half_trip fall=1 from=750n to=801n

* sort the avalanches: armed, in the reset, or inside a quench already under way
* A pixel that has set its hold or opened its switch has its event under way.
meas tran rail find v(vdd) at=$&t_on
let half = rail / 2
meas tran avalanches find v(record) at=$&t_end
meas tran still_on find v(xspad.aval) at=$&t_end
let n = avalanches
let k = 1
let armed = 0
let in_reset = 0
let balance = 10
let slowest = 0
let unquenched = 0
let steady_last = 0
let steady_period = 0
while k <= n
  meas tran onset when v(xspad.aval)=0.5 rise=$&k

  * onset to excess bias at or below zero, every avalanche
  let quenched = -1
  meas tran quenched when excess=0 fall=1 from=$&onset
  if quenched > onset
    if quenched - onset > slowest
      let slowest = quenched - onset
    end
  else
    let unquenched = unquenched + 1
  end
  meas tran hold_then find v(xpix.hold) at=$&onset
  meas tran switch_then find v(xpix.sw) at=$&onset
  if hold_then < half & switch_then > half
    let armed = armed + 1

    * under the light that stays on, one reset's onset to the next
    if onset > t_off
      if steady_last > 0
        let steady_period = onset - steady_last
      end
      let steady_last = onset
    end

    * An avalanche that starts at 2 V or more in the reset falls to its
    * balance with the pair and stays there until the switch opens.
    meas tran level_then find v(anode) at=$&onset
    if level_then >= 2
      let settled = onset + 0.2n
      let opened = -1
      meas tran opened when v(xpix.sw)=$&half fall=1 from=$&onset
      if opened > settled
        meas tran level min v(anode) from=$&settled to=$&opened
        let in_reset = in_reset + 1
        if level < balance
          let balance = level
        end
      end
    end
  end
  let k = k + 1
end
meas tran events find v(event_count) at=$&t_end
meas tran events_before find v(event_count) at=$&t_on

* every avalanche that the pixel met armed or in its reset gives one event, and none stays on
let locked = still_on gt 0.5
let reset_misses = abs(events - events_before - armed) + locked
echo "armed_avalanches = $&armed"
echo "photons_in_reset = $&in_reset"
echo "reset_misses = $&reset_misses"
if in_reset > 0
  echo "balance_v = $&balance"
  let margin = balance - trip_v
  echo "balance_margin_v = $&margin"
end
meas tran peak max current_ma from=$&t_on
echo "reset_peak_ma = $&peak"
if steady_period > 0
  let steady_period_ns = steady_period * 1e9
  echo "steady_period_ns = $&steady_period_ns"
end
if unquenched = 0 & n > 0
  let reset_quench_ns = slowest * 1e9
  echo "reset_quench_ns = $&reset_quench_ns"
end
.endc
.end
