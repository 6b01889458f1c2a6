* level shifter delays into their loads

* ramp vdd first, then vddl
vdd vdd 0 pwl(0 0 1n 0 2n {vdd})
vddl vddl 0 pwl(0 0 3n 0 4n {vddl})

* drive level_up as a logic output does, through 1 kohm with 100 ps edges
vupin up_src 0 pwl(0 0 10n 0 10.1n {vddl} 25n {vddl} 25.1n 0)
rupin up_src up_a 1k
cupin up_a 0 2f

xup up_a b4 vddl vdd 0 level_up

* load with the DAC's bit 4
* Its switch and its dump PMOS, which steer the bit's 1.6 uA to iout or vss,
* 9.7 fF of the DAC's drawn b4 wiring and 5 fF for the wire from the shifter to
* the DAC. The bit current stands for the DAC's cascoded mirror, and iout is
* held near the hbias level. Both follow the supply ramp, because fixed levels
* under a rising vdd stopped the solver.
xsw obit b4 iout 0 sg13_hv_nmos w=0.5u l=0.5u
xdump 0 b4 obit vdd sg13_hv_pmos w=0.5u l=0.5u
ibit vdd obit pwl(0 0 1n 0 2n 1.6u)
viout iout 0 pwl(0 0 1n 0 2n 1.0)
cb4 b4 0 14.7f

* drive the bus as a selected pixel does
* The pixel's output inverter, fed through 1 kohm, passes its transmission gate
* onto the bus, which carries eight pixels' column wire. A 3 ns event starts at 10 ns.
vdnin dn_src 0 pwl(0 0 1n 0 2n {vdd} 10n {vdd} 10.1n 0 13.1n 0 13.2n {vdd})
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
.tran 10p 40n

.control
run

* read the rails for the thresholds
meas tran vdd_now find v(vdd) at=8n
meas tran vddl_now find v(vddl) at=8n
let vdd_half = vdd_now/2
let vddl_half = vddl_now/2
let vdd_tenth = vdd_now/10

* measure level_up delays
meas tran up_rise_s trig v(up_a) val=$&vddl_half td=8n rise=1 targ v(b4) val=$&vdd_half td=8n rise=1
meas tran up_fall_s trig v(up_a) val=$&vddl_half td=8n fall=1 targ v(b4) val=$&vdd_half td=8n fall=1

* measure level_down delays
* The receiver trips well below mid-rail, so the rising bus edge is taken at 10% of vdd.
meas tran down_rise_s trig v(bus) val=$&vdd_tenth td=8n rise=1 targ v(event) val=$&vddl_half td=8n rise=1
meas tran down_fall_s trig v(bus) val=$&vdd_half td=8n fall=1 targ v(event) val=$&vddl_half td=8n fall=1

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
