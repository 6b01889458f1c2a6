* 1.2 V to 3.3 V level shifter

.subckt level_up a y vddl vdd vss

* invert the input on vddl
xmpi ab a vddl vddl sg13_lv_pmos w=1u l=0.13u
xmni ab a vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull down one side
* The gates see only vddl (1.08 V) against PMOS driven from 3.6 V at ss, -20 C. At that
* crossing 1u still switches in about 3 ns and 0.5u does not, so 4u leaves margin.
xmn1 n1 a vss vss sg13_hv_nmos w=4u l=0.45u
xmn2 n2 ab vss vss sg13_hv_nmos w=4u l=0.45u

* latch on vdd
xmp1 n1 n2 vdd vdd sg13_hv_pmos w=0.3u l=1u  ; narrow and long to lose the fight
xmp2 n2 n1 vdd vdd sg13_hv_pmos w=0.3u l=1u

* buffer the output
xmpo y n1 vdd vdd sg13_hv_pmos w=2u l=0.45u  ; restores the slow rise of n1
xmno y n1 vss vss sg13_hv_nmos w=1u l=0.45u

.ends level_up
