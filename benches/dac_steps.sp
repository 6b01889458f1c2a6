dac_steps: hold-off DAC current at every code, on the DAC alone

* 3.3 V rail
vsupply vdd 0 pwl(0 0 20n {vdd})

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 20n 0 40n 1u)
rref iref 0 1g
cref iref 0 50f

* step through the even codes, then the odd codes
* Bit 0 switches only once, with a step of its own to settle, as in the model
* bench, because each of its edges kicks the mirror gate hardest (code 1 twice).
.param t_sweep = 600n t_step = 100n t_edge = 100p
.param t_odd = {t_sweep + 17 * t_step} t_end = {t_sweep + 33 * t_step}
.csparam t_sweep = {t_sweep} t_step = {t_step}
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

* load the DAC with a copy of the pixel's hbias diode, read through vout
xdac iref b0 b1 b2 b3 b4 iout vdd 0 holdoff_dac
vout iout load 0
xload load load 0 0 sg13_hv_nmos w=1u l=4u

.tran 2n {t_end}
.save i(vout)

.control
run

* average the last 10 ns of each step into its code
let current = vector(32)
let step = 0
while step < 33
  if step <> 16
    let t_stop = t_sweep + (step + 1) * t_step
    let t_late = t_stop - 10n
    meas tran late avg i(vout) from=$&t_late to=$&t_stop
    let code = 2 * step
    if step > 16
      let code = 2 * (step - 17) + 1
    end
    let current[code] = late
  end
  let step = step + 1
end

* compare each step between adjacent codes with the mean step
let mean_step = (current[31] - current[0]) / 31
let smallest = current[1] - current[0]
let largest = smallest
let worst = 0
let code = 1
while code < 31
  let this = current[code + 1] - current[code]
  if this < smallest
    let smallest = this
    let worst = code
  end
  if this > largest
    let largest = this
  end
  let code = code + 1
end
let step_min_lsb = smallest / mean_step
let step_max_lsb = largest / mean_step
let iout_c0_ua = current[0] * 1e6
let iout_c31_ua = current[31] * 1e6
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_from_code = $&worst"
echo "iout_c0_ua = $&iout_c0_ua"
echo "iout_c31_ua = $&iout_c31_ua"
.endc
.end
