* Supplies and SPAD bias
* Power-up order is 3.3 V, then 1.2 V, then the SPAD bias, each ramped
* through its own source impedance. t_bias is the end of the bias ramp.

.param t_vdd = 20n t_vddl = 40n t_bias = 80n

* 3.3 V rail
vsupply vdd_src 0 pwl(0 0 {t_vdd} {vdd})
rsupply vdd_src vdd 1
csupply vdd 0 100p

* 1.2 V rail
vlogic vddl_src 0 pwl(0 0 {t_vdd} 0 {t_vddl} {vddl})
rlogic vddl_src vddl 1
clogic vddl 0 100p

* SPAD bias, 12.5 V through 50 ohm and 10 pF
vbias cathode_src 0 pwl(0 0 {t_vddl} 0 {t_bias} 12.5)
rbias cathode_src cathode 50
cbias cathode 0 10p
