Test-mode counter through d_cosim with Icarus Verilog, test low

* STIMULI
* The reference runs at 64 MHz to shorten the window to 4 us. The rings are
* the same as in the test-high deck.
vref   ref   0 pulse(0 1.2 0 0.1n 0.1n 7.7125n 15.625n)
vtapp0 tapp0 0 pulse(0 1.2 3n 0.1n 0.1n 25.3n 62.5n)
vtapp1 tapp1 0 pulse(0 1.2 40.5n 0.1n 0.1n 25.3n 62.5n)
vtapp2 tapp2 0 pulse(0 1.2 15.5n 0.1n 0.1n 25.3n 62.5n)
vtapp3 tapp3 0 pulse(0 1.2 53n 0.1n 0.1n 25.3n 62.5n)
vtapp4 tapp4 0 pulse(0 1.2 28n 0.1n 0.1n 25.3n 62.5n)
vtapn0 tapn0 0 pulse(0 1.2 5n 0.1n 0.1n 33.23333n 83.33333n)
vtapn1 tapn1 0 pulse(0 1.2 55n 0.1n 0.1n 33.23333n 83.33333n)
vtapn2 tapn2 0 pulse(0 1.2 21.667n 0.1n 0.1n 33.23333n 83.33333n)
vtapn3 tapn3 0 pulse(0 1.2 71.667n 0.1n 0.1n 33.23333n 83.33333n)
vtapn4 tapn4 0 pulse(0 1.2 38.333n 0.1n 0.1n 33.23333n 83.33333n)
vtest  test  0 dc 0
ven    en    0 pulse(0 1.2 0.1u 1n 1n 100u 200u)
vstart start 0 pulse(0 1.2 0.5u 1n 1n 200n 200u)

* BRIDGES
* Equal thresholds leave no unknown band, because a 0-x-1 input would give
* the Verilog side two rising edges.
abridge_in [en test start tapn4 tapn3 tapn2 tapn1 tapn0 tapp4 tapp3 tapp2 tapp1 tapp0 ref]
+ [den dtest dstart dtapn4 dtapn3 dtapn2 dtapn1 dtapn0 dtapp4 dtapp3 dtapp2 dtapp1 dtapp0 dref]
+ bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

abridge_out [ddone
+ dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+ [done
+ n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p

* COUNTER
acounter [den dtest dstart dtapn4 dtapn3 dtapn2 dtapn1 dtapn0 dtapp4 dtapp3 dtapp2 dtapp1 dtapp0 dref]
+ [ddone
+ dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] counter
.model counter d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/tbpf_counter.vvp"]

.control
set num_threads=1
tran 1n 5u

let last = length(time) - 1
let cnt_p = 0
let cnt_n = 0
let bit = 0
repeat 12
  let cnt_p = cnt_p + 2^bit * (v(p$&bit)[last] gt 0.6)
  let cnt_n = cnt_n + 2^bit * (v(n$&bit)[last] gt 0.6)
  let bit = bit + 1
end
let finished = v(done)[last] gt 0.6

echo cnt_p = $&cnt_p
echo cnt_n = $&cnt_n
echo done = $&finished
.endc

.end
