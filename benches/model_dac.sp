* model: hold-off DAC current at every code
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* step through the even codes, then the odd codes
* Each switch of bit 0 kicks the mirror gate about ten times as hard as any other
* bit, and the current then takes about 150 ns to settle within 0.02%. Bit 0 therefore
* switches only once, with a step of its own to settle (code 1 twice).
.param t_sweep = 600n t_step = 100n t_edge = 100p
.param t_odd = {t_sweep + 17 * t_step} t_end = {t_sweep + 33 * t_step}
.csparam t_sweep = {t_sweep} t_step = {t_step} t_odd = {t_odd}
vb0 b0_src 0 pwl(0 0 {t_sweep + 16 * t_step} 0 {t_sweep + 16 * t_step + t_edge} {vdd})
vb1 b1_even b1_odd pulse(0 {vdd} {t_sweep + t_step} {t_edge} {t_edge} {t_step - t_edge} {2 * t_step} 8)
vb1o b1_odd 0 pulse(0 {vdd} {t_odd + t_step} {t_edge} {t_edge} {t_step - t_edge} {2 * t_step} 8)
vb2 b2_even b2_odd pulse(0 {vdd} {t_sweep + 2 * t_step} {t_edge} {t_edge} {2 * t_step - t_edge} {4 * t_step} 4)
vb2o b2_odd 0 pulse(0 {vdd} {t_odd + 2 * t_step} {t_edge} {t_edge} {2 * t_step - t_edge} {4 * t_step} 4)
vb3 b3_even b3_odd pulse(0 {vdd} {t_sweep + 4 * t_step} {t_edge} {t_edge} {4 * t_step - t_edge} {8 * t_step} 2)
vb3o b3_odd 0 pulse(0 {vdd} {t_odd + 4 * t_step} {t_edge} {t_edge} {4 * t_step - t_edge} {8 * t_step} 2)
vb4 b4_even b4_odd pulse(0 {vdd} {t_sweep + 8 * t_step} {t_edge} {t_edge} {8 * t_step - t_edge} {16 * t_step} 1)
vb4o b4_odd 0 pulse(0 {vdd} {t_odd + 8 * t_step} {t_edge} {t_edge} {8 * t_step - t_edge} {16 * t_step} 1)

* drive the bits through the shifter's output resistance and capacitance
rb0 b0_src b0 1k
rb1 b1_even b1 1k
rb2 b2_even b2 1k
rb3 b3_even b3 1k
rb4 b4_even b4 1k
cb0 b0 0 5f
cb1 b1 0 5f
cb2 b2 0 5f
cb3 b3 0 5f
cb4 b4 0 5f

* load the DAC with the idle pixel, read through vout
xdac iref b0 b1 b2 b3 b4 iout vdd 0 holdoff_dac
vout iout hbias 0
vlight light 0 0
xspad cathode anode light record spad
xpix anode hbias vdd 0 col rowline colline vdd 0 pixel
cbus col 0 70f

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

.tran 1n {t_end} 0 0.25n
.save i(vout)

.control
run

* average the last 10 ns of each step, and the 10 ns before to show that it settled
let step = 0
while step < 33
  if step <> 16
    let t_stop = t_sweep + (step + 1) * t_step
    let t_late = t_stop - 10n
    let t_early = t_stop - 20n
    meas tran late avg i(vout) from=$&t_late to=$&t_stop
    meas tran early avg i(vout) from=$&t_early to=$&t_late
    let code = 2 * step
    if step > 16
      let code = 2 * (step - 17) + 1
    end
    let current_ua = late * 1e6
    let before_ua = early * 1e6
    echo "dac: code $&code current_ua $&current_ua before_ua $&before_ua"
  end
  let step = step + 1
end
.endc
.end
