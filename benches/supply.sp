supply: mean 3.3 V current at 20 Mcounts/s, code trimmed at tt
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* laser at 20 MHz from 1 us, current averaged over 20 periods after 90 ns of settling
.param t_laser = 1u t_from = 1.09u t_to = 2.09u t_end = 2.1u
.csparam t_from = {t_from} t_to = {t_to}
vlaser light 0 pulse(0 1 {t_laser} 10p 10p 200p 50n 25)
xspad cathode anode light record spad

* trimmed code from the 1.2 V logic, through 1 kohm
.param code = 10
vcode0 a0_src 0 {vddl * (code - 2 * floor(code / 2))}
vcode1 a1_src 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 a2_src 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 a3_src 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 a4_src 0 {vddl * floor(code / 16)}
rc0 a0_src a0 1k
rc1 a1_src a1 1k
rc2 a2_src a2 1k
rc3 a3_src a3 1k
rc4 a4_src a4 1k
xup0 a0 b0 vddl vdd 0 level_up
xup1 a1 b1 vddl vdd 0 level_up
xup2 a2 b2 vddl vdd 0 level_up
xup3 a3 b3 vddl vdd 0 level_up
xup4 a4 b4 vddl vdd 0 level_up
xdac iref b0 b1 b2 b3 b4 hbias vdd 0 holdoff_dac

* pixel on the column bus, its receiver and the logic input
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
.save v(record) v(vdd) i(vsupply)

.control
run
meas tran drawn avg i(vsupply) from=$&t_from to=$&t_to
meas tran counted_from find v(record) at=$&t_from
meas tran counted_to find v(record) at=$&t_to

* one event a laser period, or no figure
let counts = counted_to - counted_from
echo "events = $&counts"
if counts = 20
  let current_ua = -drawn * 1e6
  echo "current_ua = $&current_ua"
end
.endc
.end
