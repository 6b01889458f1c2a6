* Edge counter for benches
* Counts rising edges of `in` through `threshold`; `count` reads 1 V an edge, up to 1023.

.subckt edge_counter in count threshold=0.5
aedge [in] [edge] counter_adc
abit0 nbit0 edge null null bit0 nbit0 counter_toggle
abit1 nbit1 nbit0 null null bit1 nbit1 counter_toggle
abit2 nbit2 nbit1 null null bit2 nbit2 counter_toggle
abit3 nbit3 nbit2 null null bit3 nbit3 counter_toggle
abit4 nbit4 nbit3 null null bit4 nbit4 counter_toggle
abit5 nbit5 nbit4 null null bit5 nbit5 counter_toggle
abit6 nbit6 nbit5 null null bit6 nbit6 counter_toggle
abit7 nbit7 nbit6 null null bit7 nbit7 counter_toggle
abit8 nbit8 nbit7 null null bit8 nbit8 counter_toggle
abit9 nbit9 nbit8 null null bit9 nbit9 counter_toggle
aweight [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9] [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9] counter_dac
bcount count 0 v = v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4) + 32 * v(c5)
+ + 64 * v(c6) + 128 * v(c7) + 256 * v(c8) + 512 * v(c9)

.model counter_adc adc_bridge(in_low = {threshold} in_high = {threshold} rise_delay = 1p fall_delay = 1p)
.model counter_dac dac_bridge(out_low = 0 out_high = 1 t_rise = 10p t_fall = 10p)
.model counter_toggle d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 1p fall_delay = 1p ic = 0)
.ends edge_counter
