holdoff_dac code sweep

* Power the DAC
vsupply vdd 0 {vdd}
xdac iref b0 b1 b2 b3 b4 iout vdd 0 holdoff_dac

* Sink the reference through a real source impedance
* The 20 Mohm shunt returns through a blocking capacitor, so the pin takes
* exactly 1 uA at DC at every corner and sees the shunt only during steps.
viref iref irefsrc 0
iref irefsrc 0 1u
rsrc irefsrc irefblock 20meg
cblock irefblock 0 1n
csrc irefsrc 0 50f

* Load iout with the pixel's hbias diode
vout iout load 0
xload load load 0 0 sg13_hv_nmos w=1u l=4u

* Step the code through 0 1 15 16 31 0 31, 1 us each
vb0 b0drv 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
vb1 b1drv 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
vb2 b2drv 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
vb3 b3drv 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
vb4 b4drv 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})

* Drive each bit through the shifter's output resistance and capacitance
* Keep the capacitors, because with 1 kohm alone the bit nodes hold almost
* no charge and ngspice can stop with a too-small timestep on bit 4 edges.
rb0 b0drv b0 1k
rb1 b1drv b1 1k
rb2 b2drv b2 1k
rb3 b3drv b3 1k
rb4 b4drv b4 1k
cb0 b0 0 5f
cb1 b1 0 5f
cb2 b2 0 5f
cb3 b3 0 5f
cb4 b4 0 5f

* Start the operating point near the real reference level
* Without it Newton can settle on a solution with the reference stack at
* kilovolts, because the ideal sink has no DC path once the shunt is blocked.
.nodeset v(iref)=1.2

* Integrate with gear, because trapezoidal rings on the ammeter currents
.option method=gear reltol=1e-4

.control
save i(vsupply) i(viref) i(vout) v(iref)
tran 5n 7u

let iout = i(vout)
let idle = -i(vsupply) - i(viref) - i(vout)

* Average each code over its last 100 ns
meas tran ic0 avg iout from=0.9u to=1u
meas tran ic1 avg iout from=1.9u to=2u
meas tran ic15 avg iout from=2.9u to=3u
meas tran ic16 avg iout from=3.9u to=4u
meas tran ic31 avg iout from=4.9u to=5u
meas tran ic0b avg iout from=5.9u to=6u
meas tran ic31b avg iout from=6.9u to=7u
meas tran idle0 avg idle from=0.9u to=1u
meas tran idle31 avg idle from=4.9u to=5u
meas tran vpin avg v(iref) from=0.9u to=1u

* Find the last exit from the 1% band after each step
let err1 = abs(iout - ic1) / ic1
let err15 = abs(iout - ic15) / ic15
let err16 = abs(iout - ic16) / ic16
let err31 = abs(iout - ic31) / ic31
let err0 = abs(iout - ic0b) / ic0b
let err31b = abs(iout - ic31b) / ic31b
meas tran t1 when err1=0.01 cross=last from=1u to=2u
meas tran t15 when err15=0.01 cross=last from=2u to=3u
meas tran t16 when err16=0.01 cross=last from=3u to=4u
meas tran t31 when err31=0.01 cross=last from=4u to=5u
meas tran t0 when err0=0.01 cross=last from=5u to=6u
meas tran t31b when err31b=0.01 cross=last from=6u to=7u

* Scale to microamps
let iout_c0_ua = ic0 * 1e6
let iout_c1_ua = ic1 * 1e6
let iout_c15_ua = ic15 * 1e6
let iout_c16_ua = ic16 * 1e6
let iout_c31_ua = ic31 * 1e6

* Take the slowest step and the larger idle current of codes 0 and 31
let settle_ns = (t31b - 6u) * 1e9
let settle_ns_steps = vector(6)
let settle_ns_steps[0] = (t1 - 1u) * 1e9
let settle_ns_steps[1] = (t15 - 2u) * 1e9
let settle_ns_steps[2] = (t16 - 3u) * 1e9
let settle_ns_steps[3] = (t31 - 4u) * 1e9
let settle_ns_steps[4] = (t0 - 5u) * 1e9
let settle_ns_steps[5] = settle_ns
let settle_worst_ns = vecmax(settle_ns_steps)
let idd_static_ua = (idle0 + idle31 + abs(idle0 - idle31)) / 2 * 1e6

* Compare the MSB step with the mean step
let dnl_msb_lsb = (ic16 - ic15) / ((ic31 - ic0) / 31) - 1
let iref_pin_v = vpin

* Print the figures
print iout_c0_ua iout_c1_ua iout_c15_ua iout_c16_ua iout_c31_ua
print settle_ns settle_worst_ns idd_static_ua dnl_msb_lsb iref_pin_v
.endc

.end
