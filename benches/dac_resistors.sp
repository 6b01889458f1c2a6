dac_resistors: two strips each of the hold-off DAC's bit 0 and bit 4 resistors in one sample

* each strip as in the DAC, on 1 V from its own source, body on the rail
vwell well 0 {vdd}
vunit_a unit_a 0 1
vunit_b unit_b 0 1
vmsb_a msb_a 0 1
vmsb_b msb_b 0 1
xunit_a unit_a 0 well rppd w=0.5u l=29.405u b=79
xunit_b unit_b 0 well rppd w=0.5u l=29.405u b=79
xmsb_a msb_a 0 well rppd w=0.5u l=29.545u b=4
xmsb_b msb_b 0 well rppd w=0.5u l=29.545u b=4

* the DAC at code 31, the bench's reason to exist beside the strips
vsupply vdd 0 {vdd}
iref iref 0 1u
rref iref 0 1g
xdac iref vdd vdd vdd vdd vdd iout vdd 0 holdoff_dac
vout iout load 0
xload load load 0 0 sg13_hv_nmos w=1u l=4u

.control
op
let unit_a_mohm = -1 / i(vunit_a) / 1e6
let unit_b_mohm = -1 / i(vunit_b) / 1e6
let msb_a_kohm = -1 / i(vmsb_a) / 1e3
let msb_b_kohm = -1 / i(vmsb_b) / 1e3
let unit_pair_pct = (unit_a_mohm - unit_b_mohm) / unit_b_mohm * 100
let msb_pair_pct = (msb_a_kohm - msb_b_kohm) / msb_b_kohm * 100
let iout_ua = i(vout) * 1e6
echo "unit_a_mohm = $&unit_a_mohm"
echo "unit_b_mohm = $&unit_b_mohm"
echo "msb_a_kohm = $&msb_a_kohm"
echo "msb_b_kohm = $&msb_b_kohm"
echo "unit_pair_pct = $&unit_pair_pct"
echo "msb_pair_pct = $&msb_pair_pct"
echo "iout_ua = $&iout_ua"
.endc
.end
