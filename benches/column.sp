column: photon-to-output delay at each of eight positions
.include benches/spad.sp
.include benches/rails.sp
.include cells/column.sp

* position k fires at 0.4 us + 60 ns x k while it alone is selected
.param t_first = 0.4u t_step = 60n t_end = 0.9u
.csparam t_first = {t_first} t_step = {t_step}

* SPADs and their photons
vlight0 light0 0 pwl(0 0 {t_first + 0 * t_step} 0 {t_first + 0 * t_step + 10p} 1 {t_first + 0 * t_step + 60p} 1 {t_first + 0 * t_step + 70p} 0)
xspad0 cathode anode0 light0 record0 spad
vlight1 light1 0 pwl(0 0 {t_first + 1 * t_step} 0 {t_first + 1 * t_step + 10p} 1 {t_first + 1 * t_step + 60p} 1 {t_first + 1 * t_step + 70p} 0)
xspad1 cathode anode1 light1 record1 spad
vlight2 light2 0 pwl(0 0 {t_first + 2 * t_step} 0 {t_first + 2 * t_step + 10p} 1 {t_first + 2 * t_step + 60p} 1 {t_first + 2 * t_step + 70p} 0)
xspad2 cathode anode2 light2 record2 spad
vlight3 light3 0 pwl(0 0 {t_first + 3 * t_step} 0 {t_first + 3 * t_step + 10p} 1 {t_first + 3 * t_step + 60p} 1 {t_first + 3 * t_step + 70p} 0)
xspad3 cathode anode3 light3 record3 spad
vlight4 light4 0 pwl(0 0 {t_first + 4 * t_step} 0 {t_first + 4 * t_step + 10p} 1 {t_first + 4 * t_step + 60p} 1 {t_first + 4 * t_step + 70p} 0)
xspad4 cathode anode4 light4 record4 spad
vlight5 light5 0 pwl(0 0 {t_first + 5 * t_step} 0 {t_first + 5 * t_step + 10p} 1 {t_first + 5 * t_step + 60p} 1 {t_first + 5 * t_step + 70p} 0)
xspad5 cathode anode5 light5 record5 spad
vlight6 light6 0 pwl(0 0 {t_first + 6 * t_step} 0 {t_first + 6 * t_step + 10p} 1 {t_first + 6 * t_step + 60p} 1 {t_first + 6 * t_step + 70p} 0)
xspad6 cathode anode6 light6 record6 spad
vlight7 light7 0 pwl(0 0 {t_first + 7 * t_step} 0 {t_first + 7 * t_step + 10p} 1 {t_first + 7 * t_step + 60p} 1 {t_first + 7 * t_step + 70p} 0)
xspad7 cathode anode7 light7 record7 spad

* row selects on 3.3 V through 1 kohm, 200 ps edges
vsel0 sel0_src 0 pwl(0 0 {t_first + 0 * t_step - 25n} 0 {t_first + 0 * t_step - 24.8n} {vdd} {t_first + 0 * t_step + 25n} {vdd} {t_first + 0 * t_step + 25.2n} 0)
rsel0 sel0_src sel0 1k
bseln0 sel_n0_src 0 v = {vdd} - v(sel0_src)
rseln0 sel_n0_src sel_n0 1k
vsel1 sel1_src 0 pwl(0 0 {t_first + 1 * t_step - 25n} 0 {t_first + 1 * t_step - 24.8n} {vdd} {t_first + 1 * t_step + 25n} {vdd} {t_first + 1 * t_step + 25.2n} 0)
rsel1 sel1_src sel1 1k
bseln1 sel_n1_src 0 v = {vdd} - v(sel1_src)
rseln1 sel_n1_src sel_n1 1k
vsel2 sel2_src 0 pwl(0 0 {t_first + 2 * t_step - 25n} 0 {t_first + 2 * t_step - 24.8n} {vdd} {t_first + 2 * t_step + 25n} {vdd} {t_first + 2 * t_step + 25.2n} 0)
rsel2 sel2_src sel2 1k
bseln2 sel_n2_src 0 v = {vdd} - v(sel2_src)
rseln2 sel_n2_src sel_n2 1k
vsel3 sel3_src 0 pwl(0 0 {t_first + 3 * t_step - 25n} 0 {t_first + 3 * t_step - 24.8n} {vdd} {t_first + 3 * t_step + 25n} {vdd} {t_first + 3 * t_step + 25.2n} 0)
rsel3 sel3_src sel3 1k
bseln3 sel_n3_src 0 v = {vdd} - v(sel3_src)
rseln3 sel_n3_src sel_n3 1k
vsel4 sel4_src 0 pwl(0 0 {t_first + 4 * t_step - 25n} 0 {t_first + 4 * t_step - 24.8n} {vdd} {t_first + 4 * t_step + 25n} {vdd} {t_first + 4 * t_step + 25.2n} 0)
rsel4 sel4_src sel4 1k
bseln4 sel_n4_src 0 v = {vdd} - v(sel4_src)
rseln4 sel_n4_src sel_n4 1k
vsel5 sel5_src 0 pwl(0 0 {t_first + 5 * t_step - 25n} 0 {t_first + 5 * t_step - 24.8n} {vdd} {t_first + 5 * t_step + 25n} {vdd} {t_first + 5 * t_step + 25.2n} 0)
rsel5 sel5_src sel5 1k
bseln5 sel_n5_src 0 v = {vdd} - v(sel5_src)
rseln5 sel_n5_src sel_n5 1k
vsel6 sel6_src 0 pwl(0 0 {t_first + 6 * t_step - 25n} 0 {t_first + 6 * t_step - 24.8n} {vdd} {t_first + 6 * t_step + 25n} {vdd} {t_first + 6 * t_step + 25.2n} 0)
rsel6 sel6_src sel6 1k
bseln6 sel_n6_src 0 v = {vdd} - v(sel6_src)
rseln6 sel_n6_src sel_n6 1k
vsel7 sel7_src 0 pwl(0 0 {t_first + 7 * t_step - 25n} 0 {t_first + 7 * t_step - 24.8n} {vdd} {t_first + 7 * t_step + 25n} {vdd} {t_first + 7 * t_step + 25.2n} 0)
rsel7 sel7_src sel7 1k
bseln7 sel_n7_src 0 v = {vdd} - v(sel7_src)
rseln7 sel_n7_src sel_n7 1k

* hold-off bias of each pixel, 2.3 uA as the DAC gives at code 10
* The DAC is not in the photon-to-output path, so ideal sources stand in for the eight
* DACs here and save a third of the devices. The deadtime, calibrate and trim benches
* run the pixel on its DAC.
ihb0 vdd hbias0 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
ihb1 vdd hbias1 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
ihb2 vdd hbias2 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
ihb3 vdd hbias3 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
ihb4 vdd hbias4 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
ihb5 vdd hbias5 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
ihb6 vdd hbias6 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
ihb7 vdd hbias7 pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)

* column, its receiver loaded by the logic input
xcolumn anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 hbias0 hbias1 hbias2 hbias3 hbias4 hbias5 hbias6 hbias7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7
+ row0 row1 row2 row3 row4 row5 row6 row7 colline event vddl vdd 0 column
xlogic event event_n vddl 0 rx_load

* statistics line pull-ups standing for the tile's counters
xrow_up0 row0 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow0 row0 0 30f
xrow_up1 row1 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow1 row1 0 30f
xrow_up2 row2 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow2 row2 0 30f
xrow_up3 row3 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow3 row3 0 30f
xrow_up4 row4 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow4 row4 0 30f
xrow_up5 row5 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow5 row5 0 30f
xrow_up6 row6 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow6 row6 0 30f
xrow_up7 row7 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
crow7 row7 0 30f
xcol_up colline 0 vdd vdd sg13_hv_pmos w=0.3u l=10u
ccol colline 0 30f

.subckt rx_load a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_load

.tran 1n {t_end} 0 0.25n
.save v(event) v(xspad0.aval) v(xspad1.aval) v(xspad2.aval) v(xspad3.aval) v(xspad4.aval) v(xspad5.aval) v(xspad6.aval) v(xspad7.aval)

.control
run

* delay from each onset to the event, and the event width
let start0 = t_first + 0 * t_step
meas tran onset0 when v(xspad0.aval)=0.5 rise=1 from=$&start0
meas tran arrival0 when v(event)=0.6 rise=1 from=$&onset0
meas tran leaving0 when v(event)=0.6 fall=1 from=$&arrival0
let start1 = t_first + 1 * t_step
meas tran onset1 when v(xspad1.aval)=0.5 rise=1 from=$&start1
meas tran arrival1 when v(event)=0.6 rise=1 from=$&onset1
meas tran leaving1 when v(event)=0.6 fall=1 from=$&arrival1
let start2 = t_first + 2 * t_step
meas tran onset2 when v(xspad2.aval)=0.5 rise=1 from=$&start2
meas tran arrival2 when v(event)=0.6 rise=1 from=$&onset2
meas tran leaving2 when v(event)=0.6 fall=1 from=$&arrival2
let start3 = t_first + 3 * t_step
meas tran onset3 when v(xspad3.aval)=0.5 rise=1 from=$&start3
meas tran arrival3 when v(event)=0.6 rise=1 from=$&onset3
meas tran leaving3 when v(event)=0.6 fall=1 from=$&arrival3
let start4 = t_first + 4 * t_step
meas tran onset4 when v(xspad4.aval)=0.5 rise=1 from=$&start4
meas tran arrival4 when v(event)=0.6 rise=1 from=$&onset4
meas tran leaving4 when v(event)=0.6 fall=1 from=$&arrival4
let start5 = t_first + 5 * t_step
meas tran onset5 when v(xspad5.aval)=0.5 rise=1 from=$&start5
meas tran arrival5 when v(event)=0.6 rise=1 from=$&onset5
meas tran leaving5 when v(event)=0.6 fall=1 from=$&arrival5
let start6 = t_first + 6 * t_step
meas tran onset6 when v(xspad6.aval)=0.5 rise=1 from=$&start6
meas tran arrival6 when v(event)=0.6 rise=1 from=$&onset6
meas tran leaving6 when v(event)=0.6 fall=1 from=$&arrival6
let start7 = t_first + 7 * t_step
meas tran onset7 when v(xspad7.aval)=0.5 rise=1 from=$&start7
meas tran arrival7 when v(event)=0.6 rise=1 from=$&onset7
meas tran leaving7 when v(event)=0.6 fall=1 from=$&arrival7
let delays = vector(8)
let widths = vector(8)
let delays[0] = arrival0 - onset0
let widths[0] = leaving0 - arrival0
let delays[1] = arrival1 - onset1
let widths[1] = leaving1 - arrival1
let delays[2] = arrival2 - onset2
let widths[2] = leaving2 - arrival2
let delays[3] = arrival3 - onset3
let widths[3] = leaving3 - arrival3
let delays[4] = arrival4 - onset4
let widths[4] = leaving4 - arrival4
let delays[5] = arrival5 - onset5
let widths[5] = leaving5 - arrival5
let delays[6] = arrival6 - onset6
let widths[6] = leaving6 - arrival6
let delays[7] = arrival7 - onset7
let widths[7] = leaving7 - arrival7
print delays widths
let seen = 0
let k = 0
while k < 8
  if delays[k] > 0 & delays[k] < 10n
    let seen = seen + 1
  end
  let k = k + 1
end
let slowest = vecmax(delays)
let fastest = vecmin(delays)
let narrowest = vecmin(widths)

* eight positions each seen once, or no figure
if seen = 8
  let spread_ps = (slowest - fastest) * 1e12
  let delay_ns = fastest * 1e9
  let narrowest_event_ns = narrowest * 1e9
  echo "spread_ps = $&spread_ps"
  echo "fastest_delay_ns = $&delay_ns"
  echo "narrowest_event_ns = $&narrowest_event_ns"
end
.endc
.end
