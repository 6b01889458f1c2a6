pixel_quench: isolated photon on the pixel alone, fixed hold-off current
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* hold-off current of code 10 (23 units of 0.1 uA), from a current source
* with the DAC's output resistance and capacitance
ihold vdd hbias pwl(0 0 {t_vdd} 0 {t_vddl} 2.3u)
rhold hbias 0 1g
chold hbias 0 50f

* one photon once the bias has settled
.param t_photon = 400n t_end = 480n
.csparam t_photon = {t_photon} t_end = {t_end}
vlight light 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1 {t_photon + 60p} 1 {t_photon + 70p} 0)
xspad cathode anode light record spad

* pixel selected onto a column bus of eight pixels
* The seven idle pixels of the column load col with about 70 fF, each 8.8 fF of
* its own extracted col track and the junctions of its transmission gate.
xpix anode hbias vdd 0 col rowline colline vdd 0 pixel
cbus col 0 70f

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

.tran 1n {t_end} 0 0.25n
.save v(anode) v(cathode) v(record) v(xspad.aval)

.control
run
let excess = v(cathode) - v(anode) - 10

* onset to excess bias at zero, and back at 2.25 V
meas tran onset when v(xspad.aval)=0.5 rise=1 from=$&t_photon
meas tran quenched when excess=0 fall=1 from=$&onset
meas tran armed when excess=2.25 rise=1 from=$&quenched
let t_last = t_end - 1n
meas tran count find v(record) at=$&t_last

* one avalanche, quenched and re-armed, or no figure
if count > 0.5 & count < 1.5 & quenched > onset & armed > quenched
  let quench_ns = (quenched - onset) * 1e9
  let deadtime_ns = (armed - onset) * 1e9
  echo "quench_ns = $&quench_ns"
  echo "deadtime_ns = $&deadtime_ns"
end
echo "avalanches = $&count"
.endc
.end
