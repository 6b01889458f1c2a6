dac_noise: rppd thermal noise, and the hold-off DAC's output noise at code 31

* one unit resistor as drawn in the DAC, on 1 nA from a noiseless source
* Its body sits on a rail of its own, so that only the strip's own noise reaches rtop.
vwell well 0 {vdd}
itest 0 rtop dc 1n ac 0
xunit rtop 0 well rppd w=0.5u l=29.405u b=79

* a plain resistor of the strip's value beside it, for 4kTR at the corner's temperature
icompare 0 rplain dc 1n ac 0
rcompare rplain 0 1meg

* the DAC at code 31 on a copy of the pixel's hbias diode
vsupply vdd 0 {vdd}
iref iref 0 dc 1u ac 1
rref iref 0 1g
cref iref 0 50f
vbits bits 0 {vdd}
xdac iref bits bits bits bits bits iout vdd 0 holdoff_dac
vout iout load 0
xload load load 0 0 sg13_hv_nmos w=1u l=4u

.control
* keep the figures in one vector of the constants plot, which every later plot sees
let figure = vector(3)
op
let figure[0] = v(rtop) / 1n

* compare the strip's noise at 10 kHz with 4kTR
noise v(rtop) itest dec 1 10k 10k
let figure[1] = onoise_spectrum
let plain_ohm = figure[0]
alter rcompare = $&plain_ohm
noise v(rplain) icompare dec 1 10k 10k
let figure[2] = onoise_spectrum
let unit_mohm = figure[0] / 1e6
let rppd_density_nv = figure[1] * 1e9
let rppd_thermal_nv = figure[2] * 1e9
let rppd_noise_ratio = figure[1] / figure[2]
echo "unit_mohm = $&unit_mohm"
echo "rppd_density_nv = $&rppd_density_nv"
echo "rppd_thermal_nv = $&rppd_thermal_nv"
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* integrate the DAC's output noise from 100 Hz to 100 MHz
noise v(load) iref dec 10 100 100meg
let dac_noise_uv = onoise_total * 1e6
echo "dac_noise_uv = $&dac_noise_uv"
.endc
.end
