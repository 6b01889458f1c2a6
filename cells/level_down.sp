* 3.3 V to 1.2 V column receiver

.subckt level_down a y vddl vss

* receive the bus on vddl with HV oxide
xmpi nb a vddl vddl sg13_hv_pmos w=2u l=0.45u  ; only vddl of gate drive, sets the falling edge
xmni nb a vss vss sg13_hv_nmos w=2u l=0.45u    ; wide so nb falls while the bus is still low on its edge

* drive the logic
xmpo y nb vddl vddl sg13_lv_pmos w=2u l=0.13u
xmno y nb vss vss sg13_lv_nmos w=1u l=0.13u

* keep the idle bus low
* Gated from nb so that it lets go once the input inverter trips, which leaves no static
* current with the bus high. A bus left floating high at power-up therefore stays high
* until a pixel is selected and drives it low.
xmk a nb vss vss sg13_hv_nmos w=0.3u l=2u  ; long, costs about 25 ps of rising delay

.ends level_down
