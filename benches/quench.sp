quench: isolated photon, then ten cycles of saturating light
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* photon at 1 us, once the reference has settled, saturating light from 1.1 us
.param t_photon = 1u t_light = 1.1u t_end = 1.6u
.csparam t_photon = {t_photon} t_light = {t_light} t_end = {t_end}
vlight light 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1 {t_photon + 60p} 1 {t_photon + 70p} 0
+ {t_light} 0 {t_light + 10p} 1)

xspad cathode anode light record spad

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

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

.subckt rx_load a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_load

.tran 1n {t_end} 0 0.25n
.save v(anode) v(cathode) v(light) v(record) v(xspad.aval) v(xspad.build) v(xpix.sn) v(xpix.qn) v(xpix.sw) v(vdd)
+ v(xpix.held) v(xpix.timeout)

.control
run

* avalanche current and excess bias
let excess = v(cathode) - v(anode) - 10
let current_ma = v(xspad.aval) * v(xspad.build) * (excess + abs(excess)) / 2 / 500 * 1000

* write the waveforms for the datasheet's plot
wrdata quench_wave.txt excess current_ma v(anode)

* quench time of every cycle, onset to excess bias at zero
let t_stop = t_end - 1n
meas tran total find v(record) at=$&t_stop
let worst = 0
let cycles = 0
let k = 1
while k <= total
  meas tran onset when v(xspad.aval)=0.5 rise=$&k
  meas tran quenched when excess=0 fall=1 from=$&onset
  let q = quenched - onset
  if q > worst
    let worst = q
  end
  let cycles = cycles + 1
  let k = k + 1
end

* dead time of the isolated photon
meas tran first_onset when v(xspad.aval)=0.5 rise=1
let first_armed = -1
meas tran first_armed when excess=2.25 rise=1 from=$&first_onset
if first_armed > first_onset
  let deadtime_ns = (first_armed - first_onset) * 1e9
  echo "deadtime_ns = $&deadtime_ns"
end

* reset timeout against a normal reset and the saturating period
* Both run from the switch closing at the end of a hold. When the timeout
* expires, the anode of a normal reset must be well below the stall gate's trip.
meas tran rail find v(vdd) at=$&t_photon
let half = rail / 2
let timeout = -1
meas tran timeout trig v(xpix.sw) val=$&half rise=1 td=$&t_photon targ v(xpix.timeout) val=$&half rise=1 td=$&t_photon
let timeout_at = -1
meas tran timeout_at when v(xpix.timeout)=$&half rise=1 td=$&t_photon
meas tran timeout_anode find v(anode) at=$&timeout_at
let longest_reset = 0
let shortest_period = 1
let resets = 0
let k = 1
while k < total
  meas tran onset when v(xspad.aval)=0.5 rise=$&k
  let reset = -1
  meas tran reset trig v(xpix.sw) val=$&half rise=1 td=$&onset targ v(xpix.sn) val=$&half rise=1 td=$&onset
  if reset > 0
    let resets = resets + 1
    if reset > longest_reset
      let longest_reset = reset
    end
  end
  if k > 1
    let next = k + 1
    let period = -1
    meas tran period trig v(xspad.aval) val=0.5 rise=$&k targ v(xspad.aval) val=0.5 rise=$&next
    if period > 0 & period < shortest_period
      let shortest_period = period
    end
  end
  let k = k + 1
end
if timeout > 0 & timeout_at > 0 & resets = total - 1
  let timeout_ns = timeout * 1e9
  let reset_ns = longest_reset * 1e9
  let period_ns = shortest_period * 1e9
  echo "timeout_ns = $&timeout_ns"
  echo "timeout_anode_v = $&timeout_anode"
  echo "reset_ns = $&reset_ns"
  echo "saturating_period_ns = $&period_ns"
end

meas tran peak max current_ma from=100n

* time with both the quench PMOS and the switch on, each gate 0.4 V past its
* source, below the threshold of either HV device at any corner
let quench_on = (v(vdd) - v(xpix.qn)) gt 0.4
let switch_on = v(xpix.sw) gt 0.4
let both_on = quench_on * switch_on
meas tran overlap integ both_on from=100n to=$&t_end
meas tran count_light find v(record) at=$&t_stop
meas tran count_dark find v(record) at=$&t_light

* one avalanche before the light and at least ten under it, or no figure
let saturated = count_light - count_dark
if count_dark = 1 & saturated >= 10 & cycles >= 11
  let quench_ns = worst * 1e9
  let peak_ma = peak
  echo "quench_ns = $&quench_ns"
  echo "peak_ma = $&peak_ma"
  let overlap_ps = overlap * 1e12
  echo "overlap_ps = $&overlap_ps"
end
echo "cycles = $&cycles"
echo "saturated_cycles = $&saturated"
.endc
.end
