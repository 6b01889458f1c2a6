* model: transistor dead time at codes 0, 16 and 31
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* step from code 0 to 16 to 31, with a photon 250 ns after each step
.param t_photon0 = 850n t_code16 = 930n t_photon16 = 1180n t_code31 = 1230n t_photon31 = 1480n
.param t_end = 1530n
.csparam t_photon0 = {t_photon0} t_photon16 = {t_photon16} t_photon31 = {t_photon31} t_end = {t_end}
vlight light 0 pwl(0 0
+ {t_photon0} 0 {t_photon0 + 10p} 1 {t_photon0 + 60p} 1 {t_photon0 + 70p} 0
+ {t_photon16} 0 {t_photon16 + 10p} 1 {t_photon16 + 60p} 1 {t_photon16 + 70p} 0
+ {t_photon31} 0 {t_photon31 + 10p} 1 {t_photon31 + 60p} 1 {t_photon31 + 70p} 0)
xspad cathode anode light record spad

* trim code from the 1.2 V logic, 1 kohm and 100 ps edges
vmsb msb_src 0 pwl(0 0 {t_code16} 0 {t_code16 + 100p} {vddl})
vlsb lsb_src 0 pwl(0 0 {t_code31} 0 {t_code31 + 100p} {vddl})
rc0 lsb_src a0 1k
rc1 lsb_src a1 1k
rc2 lsb_src a2 1k
rc3 lsb_src a3 1k
rc4 msb_src a4 1k
xup0 a0 b0 vddl vdd 0 level_up
xup1 a1 b1 vddl vdd 0 level_up
xup2 a2 b2 vddl vdd 0 level_up
xup3 a3 b3 vddl vdd 0 level_up
xup4 a4 b4 vddl vdd 0 level_up

* hold-off DAC and pixel, selected onto the column bus and its receiver
xdac iref b0 b1 b2 b3 b4 hbias vdd 0 holdoff_dac
* The seven idle pixels of the column load col with about 70 fF, each 8.8 fF of
* its own extracted col track and the junctions of its transmission gate.
xpix anode hbias vdd 0 col rowline colline vdd 0 pixel
cbus col 0 70f
xrx col event vddl 0 level_down
xlogic event event_n vddl 0 rx_load

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

.subckt rx_load a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_load

.tran 1n {t_end} 0 0.25n
.save v(anode) v(cathode) v(record) v(xspad.aval)

.control
run
let excess = v(cathode) - v(anode) - 10

* time onset to excess bias back at 2.25 V
meas tran onset0 when v(xspad.aval)=0.5 rise=1 from=$&t_photon0
meas tran armed0 when excess=2.25 rise=1 from=$&onset0
meas tran onset16 when v(xspad.aval)=0.5 rise=1 from=$&t_photon16
meas tran armed16 when excess=2.25 rise=1 from=$&onset16
meas tran onset31 when v(xspad.aval)=0.5 rise=1 from=$&t_photon31
meas tran armed31 when excess=2.25 rise=1 from=$&onset31
let t_last = t_end - 1n
meas tran count find v(record) at=$&t_last
let code0_ns = (armed0 - onset0) * 1e9
let code16_ns = (armed16 - onset16) * 1e9
let code31_ns = (armed31 - onset31) * 1e9
echo "transistor: code0_ns $&code0_ns code16_ns $&code16_ns code31_ns $&code31_ns"
echo "avalanches: count $&count"
.endc
.end
