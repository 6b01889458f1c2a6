* level shifter delays into their loads

* ramp vdd first, then vddl
vdd vdd 0 pwl(0 0 1n 0 2n {vdd})
vddl vddl 0 pwl(0 0 3n 0 4n {vddl})

* both shifters switch at 1 us, once the DAC's reference has settled
.param t_on = 1u
.csparam t_on = {t_on}

* drive level_up as a logic output does, through 1 kohm with 100 ps edges
vupin up_src 0 pwl(0 0 {t_on} 0 {t_on + 0.1n} {vddl} {t_on + 15n} {vddl} {t_on + 15.1n} 0)
rupin up_src up_a 1k
cupin up_a 0 2f

xup up_a b4 vddl vdd 0 level_up

* load with the DAC's bit 4
* The DAC itself, drawn, on its 1 uA reference through 1 Gohm and 50 fF and
* into a copy of the pixel's hbias diode, with its other bits held low, and
* 5 fF for the wire from the shifter to the DAC.
xdac iref b0 b1 b2 b3 b4 iout vdd 0 holdoff_dac
isink iref 0 pwl(0 0 2n 0 4n 1u)
rsink iref 0 1g
csink iref 0 50f
rb0 b0 0 10k
rb1 b1 0 10k
rb2 b2 0 10k
rb3 b3 0 10k
xhbias iout iout 0 0 sg13_hv_nmos w=1u l=4u
cb4 b4 0 5f

* drive the bus as a selected pixel does
* The pixel's output inverter, fed through 1 kohm, passes its transmission gate
* onto the bus, which carries eight pixels' column wire. The event lasts 3 ns.
vdnin dn_src 0 pwl(0 0 1n 0 2n {vdd} {t_on} {vdd} {t_on + 0.1n} 0 {t_on + 3.1n} 0 {t_on + 3.2n} {vdd})
rdnin dn_src dn_in 1k
xdrp dn_out dn_in vdd vdd sg13_hv_pmos w=2u l=0.45u
xdrn dn_out dn_in 0 0 sg13_hv_nmos w=1u l=0.45u
xtgn dn_out vdd bus 0 sg13_hv_nmos w=1u l=0.45u
xtgp dn_out 0 bus vdd sg13_hv_pmos w=1u l=0.45u
cbus bus 0 70f

xdn bus event vddl 0 level_down

* load with a logic input and its wire
xevp event_b event vddl vddl sg13_lv_pmos w=1u l=0.13u
xevn event_b event 0 0 sg13_lv_nmos w=0.5u l=0.13u
cev event 0 10f

.save v(vdd) v(vddl) v(up_a) v(b4) v(bus) v(event)
.tran 10p {t_on + 30n} 0 1n

.control
run

* read the rails for the thresholds
let t_before = t_on - 2n
meas tran vdd_now find v(vdd) at=$&t_before
meas tran vddl_now find v(vddl) at=$&t_before
let vdd_half = vdd_now/2
let vddl_half = vddl_now/2
let vdd_tenth = vdd_now/10

* measure level_up delays
meas tran up_rise_s trig v(up_a) val=$&vddl_half td=$&t_before rise=1 targ v(b4) val=$&vdd_half td=$&t_before rise=1
meas tran up_fall_s trig v(up_a) val=$&vddl_half td=$&t_before fall=1 targ v(b4) val=$&vdd_half td=$&t_before fall=1

* measure level_down delays
* The receiver trips well below mid-rail, so the rising bus edge is taken at 10% of vdd.
meas tran down_rise_s trig v(bus) val=$&vdd_tenth td=$&t_before rise=1 targ v(event) val=$&vddl_half td=$&t_before rise=1
meas tran down_fall_s trig v(bus) val=$&vdd_half td=$&t_before fall=1 targ v(event) val=$&vddl_half td=$&t_before fall=1

* scale and print
let up_rise_ns = up_rise_s*1e9
let up_fall_ns = up_fall_s*1e9
let down_rise_ns = down_rise_s*1e9
let down_fall_ns = down_fall_s*1e9

* keep the slower edge of each
let up_delay_ns = up_rise_ns
if up_fall_ns > up_delay_ns
  let up_delay_ns = up_fall_ns
end
let down_delay_ns = down_rise_ns
if down_fall_ns > down_delay_ns
  let down_delay_ns = down_fall_ns
end
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "up_delay_ns = $&up_delay_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "down_delay_ns = $&down_delay_ns"
.endc

.end
