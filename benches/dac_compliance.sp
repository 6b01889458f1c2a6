dac_compliance: hold-off DAC current at code 31 on the corner's supply and on 3.3 V

* rail, reference current and code 31, the bits on the rail as level_up drives them
vsupply vdd 0 {vdd}
iref iref 0 1u
rref iref 0 1g
xdac iref vdd vdd vdd vdd vdd iout vdd 0 holdoff_dac

* load the DAC with a copy of the pixel's hbias diode
vout iout load 0
xload load load 0 0 sg13_hv_nmos w=1u l=4u

.control
let current = vector(3)
op
let current[0] = i(vout)
let current[2] = v(load)
alter vsupply dc = 3.3
op
let current[1] = i(vout)

let hbias_v = current[2]
let iout_ua = current[0] * 1e6
let iout_3v3_ua = current[1] * 1e6
let compliance_pct = (current[0] - current[1]) / current[1] * 100
echo "hbias_v = $&hbias_v"
echo "iout_ua = $&iout_ua"
echo "iout_3v3_ua = $&iout_3v3_ua"
echo "compliance_pct = $&compliance_pct"
.endc
.end
