* Supplies and SPAD bias
* Power-up order is 3.3 V, then 1.2 V, then the SPAD bias. The rails are
* stiff sources, because a series resistance on them only adds a node that
* the solver must converge on at every current step.

.param t_vdd = 20n t_vddl = 40n t_bias = 80n

* 3.3 V rail
vsupply vdd 0 pwl(0 0 {t_vdd} {vdd})

* 1.2 V rail
vlogic vddl 0 pwl(0 0 {t_vdd} 0 {t_vddl} {vddl})

* SPAD bias, 12.5 V through 50 ohm and 10 pF
vbias cathode_src 0 pwl(0 0 {t_vddl} 0 {t_bias} 12.5)
rbias cathode_src cathode 50
cbias cathode 0 10p
