* level shifters testbench

* ramp vdd first, then vddl
vdd vdd 0 pwl(0 0 1n 0 2n {vdd})
vddl vddl 0 pwl(0 0 3n 0 4n {vddl})

* give each shifter its own rails to read its current
vupd vdd_up 0 pwl(0 0 1n 0 2n {vdd})
vupl vddl_up 0 pwl(0 0 3n 0 4n {vddl})
vdnl vddl_dn 0 pwl(0 0 3n 0 4n {vddl})
vbus vdd_bus 0 pwl(0 0 1n 0 2n {vdd})

* drive level_up through 1 kohm
vupin up_src 0 pwl(0 0 20n 0 20.1n {vddl} 40n {vddl} 40.1n 0)
rupin up_src up_a 1k

xup up_a up_y vddl_up vdd_up 0 level_up

* load with a DAC bit-switch inverter and wiring
xuplp up_load up_y vdd vdd sg13_hv_pmos w=2u l=0.45u
xupln up_load up_y 0 0 sg13_hv_nmos w=1u l=0.45u
cup up_y 0 15f

* drive the pixel output stage through 1 kohm
* Send a 3 ns event at 20 ns, then hold the bus high from 40 ns to 70 ns to read the high state.
vdnin dn_src 0 pwl(0 0 1n 0 2n {vdd} 20n {vdd} 20.1n 0 23.1n 0 23.2n {vdd}
+ 40n {vdd} 40.1n 0 70n 0 70.1n {vdd})
rdnin dn_src dn_in 1k
xdrp dn_out dn_in vdd_bus vdd_bus sg13_hv_pmos w=2u l=0.45u
xdrn dn_out dn_in 0 0 sg13_hv_nmos w=1u l=0.45u

* pass it onto the bus through a selected gate
xtgn dn_out vdd_bus bus 0 sg13_hv_nmos w=1u l=0.45u
xtgp dn_out 0 bus vdd_bus sg13_hv_pmos w=1u l=0.45u
cbus bus 0 70f  ; seven idle pixels and the selected one's own track

xdn bus dn_y vddl_dn 0 level_down

* load with a logic input and wiring
xdnlp dn_load dn_y vddl vddl sg13_lv_pmos w=1u l=0.13u
xdnln dn_load dn_y 0 0 sg13_lv_nmos w=0.5u l=0.13u
cdn dn_y 0 5f

.save v(vdd) v(vddl) v(up_a) v(up_y) v(bus) v(dn_y) i(vupd) i(vupl) i(vdnl) i(vbus)
.tran 10p 90n

.control
run

* read the rails for the thresholds
meas tran vdd_now find v(vdd) at=15n
meas tran vddl_now find v(vddl) at=15n
let vdd_half = vdd_now/2
let vddl_half = vddl_now/2
let vdd_tenth = vdd_now/10

* measure level_up delays
* Start every edge search at 15 ns, because level_down y follows vddl partway up while the rails ramp.
meas tran up_rise_s trig v(up_a) val=$&vddl_half td=15n rise=1 targ v(up_y) val=$&vdd_half td=15n rise=1
meas tran up_fall_s trig v(up_a) val=$&vddl_half td=15n fall=1 targ v(up_y) val=$&vdd_half td=15n fall=1

* read level_up current, input low then high
meas tran up_ld avg i(vupd) from=15n to=19n
meas tran up_ll avg i(vupl) from=15n to=19n
meas tran up_hd avg i(vupd) from=35n to=39n
meas tran up_hl avg i(vupl) from=35n to=39n

* measure level_down delays and the event width
* Take the rising bus edge at 10% of vdd. The receiver trips well below mid-rail, so a
* mid-rail reference reads 20 to 40 ps below zero.
meas tran down_rise_s trig v(bus) val=$&vdd_tenth td=15n rise=1 targ v(dn_y) val=$&vddl_half td=15n rise=1
meas tran down_fall_s trig v(bus) val=$&vdd_half td=15n fall=1 targ v(dn_y) val=$&vddl_half td=15n fall=1
meas tran down_width_s trig v(dn_y) val=$&vddl_half td=15n rise=1 targ v(dn_y) val=$&vddl_half td=15n fall=1

* read level_down current, bus low then held high
meas tran dn_ll avg i(vdnl) from=15n to=19n
meas tran dn_lb avg i(vbus) from=15n to=19n
meas tran dn_hl avg i(vdnl) from=60n to=69n
meas tran dn_hb avg i(vbus) from=60n to=69n

* count y rising edges for the event
let yv = v(dn_y)
let tv = time
let npts = length(tv)
let k = 1
let down_edges = 0
while k < npts
  if tv[k] > 15n
    if tv[k] < 38n
      if yv[k] >= vddl_half
        if yv[k-1] < vddl_half
          let down_edges = down_edges + 1
        end
      end
    end
  end
  let k = k + 1
end

* scale and print
let up_rise_ns = up_rise_s*1e9
let up_fall_ns = up_fall_s*1e9
let up_static_na = 1e9*max(abs(up_ld)+abs(up_ll), abs(up_hd)+abs(up_hl))
let down_rise_ns = down_rise_s*1e9
let down_fall_ns = down_fall_s*1e9
let down_width_ns = down_width_s*1e9
let down_static_na = 1e9*max(abs(dn_ll)+abs(dn_lb), abs(dn_hl)+abs(dn_hb))
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "up_static_na = $&up_static_na"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "down_width_ns = $&down_width_ns"
echo "down_edges = $&down_edges"
echo "down_static_na = $&down_static_na"
.endc

.end
