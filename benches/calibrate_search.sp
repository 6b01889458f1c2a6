* Trim search replayed on the transistors
.include benches/spad.sp
.include benches/lines.sp
.include benches/rails.sp

* reference current, sunk from the DAC's reference diode
iref iref 0 pwl(0 0 {t_vdd} 0 {t_vddl} 1u)
rref iref 0 1g
cref iref 0 50f

* saturating light from 1 us, or one photon there
* The code bits and the choice of light are dc sources that the control section alters
* between runs. alter leaves the circuit as parsed, so every trial and the final photon
* run on the same mismatch sample.
.param t_light = 1u t_search = 1.5u t_end = 1.1u
.csparam t_light = {t_light} t_search = {t_search} t_end = {t_end}
vsat sat 0 pwl(0 0 {t_light} 0 {t_light + 10p} 1)
vphoton photon 0 pwl(0 0 {t_light} 0 {t_light + 10p} 1 {t_light + 60p} 1 {t_light + 70p} 0)
vsaturate saturate 0 dc 1
blight light 0 v = max(v(sat) * v(saturate), v(photon))
xspad cathode anode light record spad vtrig={spad_vtrig}

* trial code from the 1.2 V logic, following its rail, through 1 kohm
vbit0 bit0 0 dc 0
vbit1 bit1 0 dc 0
vbit2 bit2 0 dc 0
vbit3 bit3 0 dc 0
vbit4 bit4 0 dc 1
bcode0 a0_src 0 v = v(bit0) * v(vddl)
bcode1 a1_src 0 v = v(bit1) * v(vddl)
bcode2 a2_src 0 v = v(bit2) * v(vddl)
bcode3 a3_src 0 v = v(bit3) * v(vddl)
bcode4 a4_src 0 v = v(bit4) * v(vddl)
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

* hold-off DAC and pixel, selected onto the column bus and its receiver
xdac iref b0 b1 b2 b3 b4 hbias vdd 0 holdoff_dac
* The seven idle pixels of the column load col with about 70 fF, each 8.8 fF of
* its own extracted col track and the junctions of its transmission gate.
xpix anode hbias vdd 0 col rowline colline vdd 0 pixel
cbus col 0 70f
xrx col event vddl 0 level_down
xlogic event event_n vddl 0 rx_load
xevents event event_count edge_counter threshold=0.6

* statistics lines of the tile
xrow_line rowline vddl stat_line
xcol_line colline vddl stat_line

.subckt rx_load a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rx_load

.tran 1n {t_end}
.save v(anode) v(cathode) v(record) v(xspad.aval) v(xspad.build) v(event) v(event_count)

.control
* run without a step cap, at xtrtol 3
set xtrtol=3
* Each trial stops at the fifth event of the run, once the fourth under the
* light is past even after an event in the power-up, so that the second to
* fourth events under the light give two settled periods. It counts events,
* not avalanches, because a SPAD that fires at any excess can fire twice in
* one cycle.
let window_ns = 128 * 40
let target = 128
let counts = 0 * vector(32) - 1
let periods = 0 * vector(32)
let trial = 16
let step_bit = 16
let step = 1
let count = 0
let period_now = 0
let held_code = 0
let held_upper = 0
let lower_count = 0
let upper_count = 0
let final = -1
let failed = 0

* search as the logic does, five trial bits from the MSB and then c or c + 1
while step <= 6
  if counts[trial] < 0
    let bit = trial
    let k = 0
    while k < 5
      let value = bit - 2 * floor(bit / 2)
      alter vbit$&k dc = $&value
      let bit = floor(bit / 2)
      let k = k + 1
    end
    stop when v(event_count) > 4.5
    tran 1n $&t_search
    delete all
    let event_second = 0
    let event_fourth = 0
    meas tran event_second when v(event)=0.5 rise=2 from=$&t_light
    meas tran event_fourth when v(event)=0.5 rise=4 from=$&t_light
    meas tran events_before find v(event_count) at=$&t_light
    let period_now = (event_fourth - event_second) / 2 * 1e9
    if event_second <= 0 | period_now <= 0 | events_before > 1
      let failed = 1
    end

    * A real window holds a whole number of events, and at an arbitrary phase
    * the number nearest to 5120 ns over the period is the likeliest.
    let counts[$&trial] = floor(window_ns / period_now + 0.5)
    let periods[$&trial] = period_now
  end
  let count = counts[trial]
  let period_now = periods[trial]
  echo "trial $&step: code $&trial, period $&period_now ns, count $&count"

  * keep the trial bit while the window holds fewer than 128
  if step < 5
    if count >= target
      let trial = trial - step_bit
    end
    let step_bit = step_bit / 2
    let trial = trial + step_bit
  end

  * the fifth window measures c when bit 0 is kept, else c + 1
  if step = 5
    let held_code = trial
    if count < target
      let held_upper = 0
      if trial = 31
        let final = 31
        let step = 6
      else
        let trial = trial + 1
      end
    else
      let held_upper = 1
      let trial = trial - 1
    end
  end

  * keep whichever count is nearer to 128, c on a tie
  if step = 6 & final < 0
    let lower_count = held_upper * count + (1 - held_upper) * counts[held_code]
    let upper_count = held_upper * counts[held_code] + (1 - held_upper) * count
    let final = held_upper * trial + (1 - held_upper) * held_code
    if abs(upper_count - target) < abs(lower_count - target)
      let final = final + 1
    end
  end
  if failed = 1
    let step = 6
  end
  let step = step + 1
end

* isolated photon at the chosen code
if failed = 0 & final >= 0
  let bit = final
  let k = 0
  while k < 5
    let value = bit - 2 * floor(bit / 2)
    alter vbit$&k dc = $&value
    let bit = floor(bit / 2)
    let k = k + 1
  end
  alter vsaturate dc = 0
  tran 1n $&t_end
  let excess = v(cathode) - v(anode) - 10
  meas tran onset when v(xspad.aval)=0.5 rise=1 from=$&t_light
  meas tran armed when excess=2.25 rise=1 from=$&onset
  meas tran avalanches find v(record) at=$&t_end

  * exactly one avalanche for the photon, or no figure
  if avalanches = 1
    let deadtime_ns = (armed - onset) * 1e9
    let period_ns = periods[final]
    echo "code = $&final"
    echo "period_ns = $&period_ns"
    echo "deadtime_ns = $&deadtime_ns"
  end
end
.endc
