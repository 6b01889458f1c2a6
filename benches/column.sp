column: photon-to-output delay at each of eight positions
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp
.include cells/column.sp

* position k fires at 1 us + 50 ns x k while it alone is selected
* The first photon waits until the eight DAC references have settled. Each
* photon comes 10 ns after the hold-off of the one before has expired (about
* 40 ns at code 10), so no two pixels switch at once.
.param t_first = 1u t_step = 50n t_end = 1.4u
.csparam t_first = {t_first} t_step = {t_step}

* one position of the column's surroundings
* Its SPAD and photon, its row select on 3.3 V through 1 kohm with 200 ps edges,
* the 1 uA sink of its DAC reference and its row line.
.subckt position anode iref sel sel_n row cathode vddl t_photon=1u
vlight light 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1 {t_photon + 60p} 1 {t_photon + 70p} 0)
xspad cathode anode light record spad
vsel sel_src 0 pwl(0 0 {t_photon - 20n} 0 {t_photon - 19.8n} {vdd} {t_photon + 20n} {vdd} {t_photon + 20.2n} 0)
rsel sel_src sel 1k
bsel_n sel_n_src 0 v = {vdd} - v(sel_src)
rsel_n sel_n_src sel_n 1k
isink iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rsink iref 0 1g
csink iref 0 50f
xrow row vddl stat_line
.ends position

xpos0 anode0 iref0 sel0 sel_n0 row0 cathode vddl position t_photon={t_first + 0 * t_step}
xpos1 anode1 iref1 sel1 sel_n1 row1 cathode vddl position t_photon={t_first + 1 * t_step}
xpos2 anode2 iref2 sel2 sel_n2 row2 cathode vddl position t_photon={t_first + 2 * t_step}
xpos3 anode3 iref3 sel3 sel_n3 row3 cathode vddl position t_photon={t_first + 3 * t_step}
xpos4 anode4 iref4 sel4 sel_n4 row4 cathode vddl position t_photon={t_first + 4 * t_step}
xpos5 anode5 iref5 sel5 sel_n5 row5 cathode vddl position t_photon={t_first + 5 * t_step}
xpos6 anode6 iref6 sel6 sel_n6 row6 cathode vddl position t_photon={t_first + 6 * t_step}
xpos7 anode7 iref7 sel7 sel_n7 row7 cathode vddl position t_photon={t_first + 7 * t_step}

* code 10 for all eight DACs, from the 1.2 V logic through 1 kohm
* The column shares one code on five level_up instances, where the tile gives each
* pixel its own five. The code does not change here, so the eight DAC inputs on each
* shifter only load a settled node.
vcode_low low_src 0 0
vcode_high high_src 0 pwl(0 0 {t_vdd} 0 {t_vddl} {vddl})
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

* column, its receiver loaded by the logic input, and its column line
xcolumn anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 b0 b1 b2 b3 b4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ row0 row1 row2 row3 row4 row5 row6 row7 colline event vddl vdd 0 column
xlogic event event_n vddl 0 rx_load
xcol colline vddl stat_line

.subckt rx_load a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_load

.tran 1n {t_end} 0 0.25n
.save v(event) v(xpos0.xspad.aval) v(xpos1.xspad.aval) v(xpos2.xspad.aval) v(xpos3.xspad.aval)
+ v(xpos4.xspad.aval) v(xpos5.xspad.aval) v(xpos6.xspad.aval) v(xpos7.xspad.aval)
+ v(xcolumn.xch0.hbias) v(xcolumn.xch7.hbias)

.control
run

* delay from each onset to the event, and the event width
* Each is measured as a difference, because a measured time keeps only seven
* digits (1 ps at 1 us). A failed measure keeps its old value, so each starts
* from -1.
let delays = vector(8)
let widths = vector(8)
let seen = 0
let k = 0
while k < 8
  set position = "$&k"
  let start = t_first + k * t_step
  let delay = -1
  let width = -1
  meas tran delay trig v(xpos{$position}.xspad.aval) val=0.5 rise=1 td=$&start targ v(event) val=0.6 rise=1 td=$&start
  meas tran width trig v(event) val=0.6 rise=1 td=$&start targ v(event) val=0.6 fall=1 td=$&start
  let delays[$&k] = delay
  let widths[$&k] = width
  if delay > 0 & delay < 10n & width > 0
    let seen = seen + 1
  end
  let k = k + 1
end
print delays widths

* hold-off bias of the first and last DACs, settled before the first photon
let t_settled = t_first - 100n
meas tran first_early find v(xcolumn.xch0.hbias) at=$&t_settled
meas tran first_late find v(xcolumn.xch0.hbias) at=$&t_first
meas tran last_early find v(xcolumn.xch7.hbias) at=$&t_settled
meas tran last_late find v(xcolumn.xch7.hbias) at=$&t_first
let drift_mv = max(abs(first_late - first_early), abs(last_late - last_early)) * 1e3
echo "hbias_drift_mv = $&drift_mv"

* eight positions each seen once, or no figure
if seen = 8
  let spread_ps = (vecmax(delays) - vecmin(delays)) * 1e12
  let delay_ns = vecmin(delays) * 1e9
  let narrowest_event_ns = vecmin(widths) * 1e9
  echo "spread_ps = $&spread_ps"
  echo "fastest_delay_ns = $&delay_ns"
  echo "narrowest_event_ns = $&narrowest_event_ns"
end
echo "positions_seen = $&seen"
.endc
.end
