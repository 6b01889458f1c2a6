* trim: search under saturating light, isolated photons, laser train
* Body of the trim bench. benches/trim.py puts the models and cells in front
* of it and runs it from the project root, where the compiled logic lies.
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f
.include benches/trim_logic.sp

* schedule
.param t_reset = 120n t_start = 1u t_dark = 35u
.param t_photon1 = 35.3u t_photon2 = 35.6u
.param t_count_on = 35.9u t_laser = 36.2u t_count_off = 38u t_end = 38.5u
.csparam t_photon1 = {t_photon1} t_photon2 = {t_photon2} t_end = {t_end}

* saturating light from 0.9 us until t_dark, two isolated photons, then 32 laser pulses at 20 MHz
vsat sat 0 pwl(0 0 900n 0 900.01n 1 {t_dark} 1 {t_dark + 10p} 0)
vphoton photon 0 pwl(0 0 {t_photon1} 0 {t_photon1 + 10p} 1 {t_photon1 + 60p} 1 {t_photon1 + 70p} 0
+ {t_photon2} 0 {t_photon2 + 10p} 1 {t_photon2 + 60p} 1 {t_photon2 + 70p} 0)
vlaser laser 0 pulse(0 1 {t_laser} 10p 10p 200p 50n 32)
blight light 0 v = max(max(v(sat), v(photon)), v(laser))

xspad cathode anode light record spad

* logic inputs from 1.2 V sources through 1 kohm, 100 ps edges
* Give the clock 1 ns edges. Each edge is a solver breakpoint, after which the step
* restarts at a tenth of the edge time, so 100 ps edges cost some 14 time points each.
vclk clk_src 0 pulse(0 {vddl} 0 1n 1n 19n 40n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + 100p} {vddl})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 100p} {vddl} {t_start + 200n} {vddl} {t_start + 200.1n} 0)
rstart start_src start 1k
vcount count_src 0 pwl(0 0 {t_count_on} 0 {t_count_on + 100p} {vddl} {t_count_off} {vddl} {t_count_off + 100p} 0)
rcount count_src count_en 1k

* trim code to the DAC
xup0 code0 b0 vddl vdd 0 level_up
xup1 code1 b1 vddl vdd 0 level_up
xup2 code2 b2 vddl vdd 0 level_up
xup3 code3 b3 vddl vdd 0 level_up
xup4 code4 b4 vddl vdd 0 level_up
xdac iref b0 b1 b2 b3 b4 hbias vdd 0 holdoff_dac

* pixel on the column bus
* The seven idle pixels of the column load col with about 70 fF, each 8.8 fF of
* its own extracted col track and the junctions of its transmission gate.
xpix anode hbias vdd 0 col rowline colline vdd 0 pixel
cbus col 0 70f
xrx col event vddl 0 level_down

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

* Take a charge tolerance of 20 fC instead of 10 fC. Most of the rejected steps fail the
* truncation test on charges under that floor, and the dead time moves by 15 ps at most.
* Keep the step cap at 0.25 ns: with this tolerance and a 0.35 ns cap the solver stopped
* at the timer's expiry at ff_cold.
.options chgtol=2e-14
.tran 1n {t_end} 0 0.25n
.save v(anode) v(cathode) v(xspad.aval)

.control
run

* dead time of the trimmed code on two isolated photons
let excess = v(cathode) - v(anode) - 10
meas tran onset1 when v(xspad.aval)=0.5 rise=1 from=$&t_photon1
meas tran armed1 when excess=2.25 rise=1 from=$&onset1
meas tran onset2 when v(xspad.aval)=0.5 rise=1 from=$&t_photon2
meas tran armed2 when excess=2.25 rise=1 from=$&onset2
let deadtime1_ns = (armed1 - onset1) * 1e9
let deadtime2_ns = (armed2 - onset2) * 1e9
echo "isolated_deadtime_ns = $&deadtime1_ns $&deadtime2_ns"

* digital record for the window comparison
eprvcd d_clk d_event d_count_en d_code0 d_code1 d_code2 d_code3 d_code4 d_done d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8 xspad.aval_d > trim.vcd
.endc
.end
