dac_codes: hold-off DAC current at every code, settled, on the DAC alone

* step through the codes at DC, bit 0 the LSB
.csparam vdd = {vdd}

* 3.3 V rail and the reference current through its source impedance
vsupply vdd 0 {vdd}
iref iref 0 1u
rref iref 0 1g
cref iref 0 50f

* code bits through the shifter's output resistance and capacitance
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
vb4 b4_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
cb0 b0 0 5f
cb1 b1 0 5f
cb2 b2 0 5f
cb3 b3 0 5f
cb4 b4 0 5f

* load the DAC with a copy of the pixel's hbias diode, read through vout
xdac iref b0 b1 b2 b3 b4 iout vdd 0 holdoff_dac
vout iout load 0
xload load load 0 0 sg13_hv_nmos w=1u l=4u

.control
let current = vector(32)
let code = 0
while code < 32
  let bits = code
  let bit = 0
  while bit < 5
    let level = vdd * (bits - 2 * floor(bits / 2))
    alter vb$&bit dc = $&level
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  let current[code] = i(vout)
  let code = code + 1
end

* give each step between adjacent codes in LSB of this sample
let lsb = (current[31] - current[0]) / 31
let lsb_ua = lsb * 1e6
let iout_c0_ua = current[0] * 1e6
let iout_c31_ua = current[31] * 1e6
echo "lsb_ua = $&lsb_ua"
echo "iout_c0_ua = $&iout_c0_ua"
echo "iout_c31_ua = $&iout_c31_ua"
let code = 0
while code < 31
  let step_lsb = (current[code + 1] - current[code]) / lsb
  echo "step_lsb_$&code = $&step_lsb"
  let code = code + 1
end
.endc
.end
