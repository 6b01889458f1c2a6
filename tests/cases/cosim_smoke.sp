cosim_smoke trim logic co-simulation at a fixed 38 ns event period

.param vddl=1.2
.include ../../benches/trim_logic.sp
.include ../../benches/trim_readout.sp

* drive the inputs
vclk clk_source 0 pulse(0 {vddl} 20n 100p 100p 19.9n 40n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 100n 0 100.1n {vddl})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 301n 0 301.1n {vddl} 501n {vddl} 501.1n 0)
rstart start_source start 1k
vevent event_source 0 pulse(0 {vddl} 13n 100p 100p 4n 38n)
revent event_source event 1k
vcount count_source 0 0
rcount count_source count_en 1k

* load the outputs
cout0 code0 0 10f
cout1 code1 0 10f
cout2 code2 0 10f
cout3 code3 0 10f
cout4 code4 0 10f
cout5 done 0 10f
cout6 count0 0 10f
cout7 count1 0 10f
cout8 count2 0 10f
cout9 count3 0 10f
cout10 count4 0 10f
cout11 count5 0 10f
cout12 count6 0 10f
cout13 count7 0 10f
cout14 count8 0 10f

.control
set num_threads=1

* run from the project root so that the compiled design is found
cd $inputdir/../..
echo running the trim search for 35 us
tran 1n 35u

* read the outputs at the end
let last = length(time) - 1
let code = (v(code0)[last] gt 0.6) + 2 * (v(code1)[last] gt 0.6) + 4 * (v(code2)[last] gt 0.6)
let code = code + 8 * (v(code3)[last] gt 0.6) + 16 * (v(code4)[last] gt 0.6)
let done_state = v(done)[last] gt 0.6
let count = (v(count0)[last] gt 0.6) + 2 * (v(count1)[last] gt 0.6) + 4 * (v(count2)[last] gt 0.6)
let count = count + 8 * (v(count3)[last] gt 0.6) + 16 * (v(count4)[last] gt 0.6)
let count = count + 32 * (v(count5)[last] gt 0.6) + 64 * (v(count6)[last] gt 0.6)
let count = count + 128 * (v(count7)[last] gt 0.6) + 256 * (v(count8)[last] gt 0.6)

* read the first trial code
* Every meas result is preset because a failed meas leaves the old value in place.
let early0 = -1
let early1 = -1
let early2 = -1
let early3 = -1
let early4 = -1
meas tran early0 find v(code0) at=1u
meas tran early1 find v(code1) at=1u
meas tran early2 find v(code2) at=1u
meas tran early3 find v(code3) at=1u
meas tran early4 find v(code4) at=1u
let first_code = (early0 gt 0.6) + 2 * (early1 gt 0.6) + 4 * (early2 gt 0.6) + 8 * (early3 gt 0.6)
let first_code = first_code + 16 * (early4 gt 0.6)
let first_code = first_code - 100 * ((early0 lt 0) + (early1 lt 0) + (early2 lt 0) + (early3 lt 0) + (early4 lt 0))

* time done
let done_at = -1
meas tran done_at when v(done)=0.6 rise=1
let done_ns = done_at * 1e9

* compare with the expected search
* Start is seen on the clk edge at 420 ns and the first trial is code 16. Every window sees
* more than 128 events, and the last two (codes 1 and 0) hold 135 each, so the tie keeps
* code 0. Done rises 834 cycles after start is seen.
let failures = (first_code ne 16) + (code ne 0) + (done_state ne 1) + (count ne 135)
let failures = failures + (abs(done_ns - 33780) gt 1)

echo first_code = $&first_code
echo code = $&code
echo done = $&done_state
echo count = $&count
echo done_ns = $&done_ns
echo failures = $&failures
if failures gt 0
  quit 1
end
.endc

.end
