dac_gmr: gm R of the hold-off DAC's unit at code 31

* 3.3 V rail, the reference current and code 31
vsupply vdd 0 {vdd}
iref iref 0 1u
rref iref 0 1g
vbits bits 0 {vdd}
xdac iref bits bits bits bits bits iout vdd 0 holdoff_dac

* load the DAC with a copy of the pixel's hbias diode
vout iout load 0
xload load load 0 0 sg13_hv_nmos w=1u l=4u

.control
op

* gm of bit 0's unit from the device, R from its resistor's drop and current
* Bit 0's unit carries the whole current of its resistor.
let gm = @n.xdac.xmbit0.nsg13_hv_pmos[gm]
let unit_ua = abs(@n.xdac.xmbit0.nsg13_hv_pmos[ids]) * 1e6
let drop_mv = (v(vdd) - v(xdac.sbit0)) * 1e3
let unit_mohm = drop_mv / unit_ua / 1e3
let gm_over_id = gm / unit_ua * 1e6
let gm_r = gm * unit_mohm * 1e6
let iout_ua = i(vout) * 1e6
echo "unit_ua = $&unit_ua"
echo "drop_mv = $&drop_mv"
echo "unit_mohm = $&unit_mohm"
echo "gm_over_id = $&gm_over_id"
echo "gm_r = $&gm_r"
echo "iout_ua = $&iout_ua"
.endc
.end
