deadtime: isolated photons at code 0 and code 31
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* code 0 until 1.2 us, then code 31; a photon at 1 us and at 1.5 us
.param t_code = 1.2u t_first = 1u t_second = 1.5u t_end = 1.6u
.csparam t_first = {t_first} t_second = {t_second}
vlight light 0 pwl(0 0 {t_first} 0 {t_first + 10p} 1 {t_first + 60p} 1 {t_first + 70p} 0
+ {t_second} 0 {t_second + 10p} 1 {t_second + 60p} 1 {t_second + 70p} 0)
xspad cathode anode light record spad

* trim code from the 1.2 V logic, 1 kohm and 100 ps edges
vcode code_src 0 pwl(0 0 {t_code} 0 {t_code + 100p} {vddl})
rc0 code_src a0 1k
rc1 code_src a1 1k
rc2 code_src a2 1k
rc3 code_src a3 1k
rc4 code_src a4 1k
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

.tran 1n {t_end}
.save v(anode) v(cathode) v(record) v(xspad.aval)

.control
* run without a step cap, at xtrtol 3
set xtrtol=3
run
let excess = v(cathode) - v(anode) - 10

* onset to excess bias back at 2.25 V
meas tran onset0 when v(xspad.aval)=0.5 rise=1 from=$&t_first
meas tran armed0 when excess=2.25 rise=1 from=$&onset0
meas tran onset31 when v(xspad.aval)=0.5 rise=1 from=$&t_second
meas tran armed31 when excess=2.25 rise=1 from=$&onset31
meas tran count find v(record) at=1.599u

* exactly one avalanche per photon, or no figure
if count = 2
  let code0_ns = (armed0 - onset0) * 1e9
  let code31_ns = (armed31 - onset31) * 1e9
  echo "code0_ns = $&code0_ns"
  echo "code31_ns = $&code31_ns"
end
.endc
.end
