* trim_search co-simulation

* bridge the inputs
* The bridges use a single mid-rail threshold. With separate in_low and in_high the bridge
* emits x during every edge, and Icarus takes both 0->x and x->1 as rising edges.
* The clock stays analog. With a digital clock the solver's rejected steps at its edges
* turned the co-simulation's time back by up to 0.9 ns, against some 10 ps on the edges
* of an analog source.
a_trim_in [clk rst_n start event count_en]
+ [d_clk d_rst_n d_start d_event d_count_en] trim_in_bridge
.model trim_in_bridge adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=10p fall_delay=10p

* load the input pins
c_trim_clk clk 0 5f
c_trim_rst_n rst_n 0 5f
c_trim_start start 0 5f
c_trim_event event 0 5f
c_trim_count_en count_en 0 5f

* hold the host interface idle
a_trim_host [0 0 0 0 0 0]
+ [d_host_we d_host_code4 d_host_code3 d_host_code2 d_host_code1 d_host_code0] trim_in_bridge

* run the logic
* The compiled design is opened relative to the folder ngspice runs in, so that folder must
* be the project root when the analysis starts. A deck elsewhere changes to it first with
* cd in its control section (for example cd $inputdir/../.. from two levels down). A missing
* file stalls the analysis instead of failing it, so build the design first.
a_trim [d_clk d_rst_n d_start d_event d_count_en d_host_we
+  d_host_code4 d_host_code3 d_host_code2 d_host_code1 d_host_code0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done
+  d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["build/rtl/trim_search.vvp"]
+ delay=10p

* bridge the code outputs, which drive the DAC's level shifters
* The count and done stay digital (d_count0 to 8, d_done): they go to the host, not to
* the analog blocks. benches/trim_readout.sp bridges them for a deck that reads them as
* voltages.
a_trim_out
+ [d_code0 d_code1 d_code2 d_code3 d_code4]
+ [code0_drive code1_drive code2_drive code3_drive code4_drive]
+ trim_out_bridge
.model trim_out_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=100p t_fall=100p

* drive through a source resistance
r_trim_code0 code0_drive code0 1k
r_trim_code1 code1_drive code1 1k
r_trim_code2 code2_drive code2 1k
r_trim_code3 code3_drive code3 1k
r_trim_code4 code4_drive code4 1k
