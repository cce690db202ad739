tbpf test mode: counts of ring P at VTEST = V_CM + 50 mV and V_CM - 50 mV
* The G_M and the CMFB are off in test mode and are left out. The tank stays, because its
* capacitance filters the control shares' kicks on the tank nodes and its resistors load the
* test switch. The bench sets vcm, the tank common mode of the whole circuit with TEST low.
.param step=0.05 incm=0.6

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)

* REFERENCE, 0.3 ns edges through 100 Ohm
vref refsrc 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rref refsrc ref 100

* TANK AND INPUT AT REST
vinp srcp 0 dc {incm}
vinn srcn 0 dc {incm}
rsrcp srcp inp 500
rsrcn srcn inn 500
xtank inp inn outp outn cm 0 tbpf_tank
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* TEST PINS
* TEST is high from the start. Each START rises 10 ns before a REF edge, so its window opens
* 0.26 us later and closes 16 us after that. VTEST moves to the low level after the first
* DONE, and the second START follows 0.45 us later.
vtestmode test 0 dc {vdd}
vvtest vtestsrc 0 pwl(0 {vcm+step} 19.6u {vcm+step} 19.601u {vcm-step})
rvtest vtestsrc vtest 100
vstart start 0 pwl(0 0 2.8025u 0 2.8035u {vdd} 3.0025u {vdd} 3.0035u 0
+ 20.0525u 0 20.0535u {vdd} 20.2525u {vdd} 20.2535u 0)

* BLOCKS
xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xcore outp outn vr vb vbs vbp en ref test xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd 0 tbpf_core
xloop pd en vb vbs vdd 0 tbpf_loop
xtestsw vtest vrt test outp outn vdd 0 tbpf_testsw

* LOADS, a G_M steering gate on each XOR output and a logic input on each tap
cgate0 xor0 0 2f
cgate1 xor1 0 2f
cgate2 xor2 0 2f
cgate3 xor3 0 2f
cgate4 xor4 0 2f
cgateb0 xorb0 0 2f
cgateb1 xorb1 0 2f
cgateb2 xorb2 0 2f
cgateb3 xorb3 0 2f
cgateb4 xorb4 0 2f
ctapp0 tapp0 0 3f
ctapp1 tapp1 0 3f
ctapp2 tapp2 0 3f
ctapp3 tapp3 0 3f
ctapp4 tapp4 0 3f
ctapn0 tapn0 0 3f
ctapn1 tapn1 0 3f
ctapn2 tapn2 0 3f
ctapn3 tapn3 0 3f
ctapn4 tapn4 0 3f

* COUNTER
* Equal thresholds leave no unknown band, which would give the Verilog side two rising edges.
* The wrapper takes the first node of a list as its most significant bit.
abridge_in [en test start tapn4 tapn3 tapn2 tapn1 tapn0 tapp4 tapp3 tapp2 tapp1 tapp0 ref]
+ [den dtest dstart dtapn4 dtapn3 dtapn2 dtapn1 dtapn0 dtapp4 dtapp3 dtapp2 dtapp1 dtapp0 dref]
+ bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acounter [den dtest dstart dtapn4 dtapn3 dtapn2 dtapn1 dtapn0 dtapp4 dtapp3 dtapp2 dtapp1 dtapp0 dref]
+ [ddone
+ dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] counter
* ngspice lowers the case of sim_args, so the bench compiles the counter into the run folder
* and the model is named relative to it.
.model counter d_cosim simulation="ivlng" delay=10p sim_args=["tbpf_counter.vvp"]
abridge_out [ddone
+ dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+ [done
+ cntn11 cntn10 cntn9 cntn8 cntn7 cntn6 cntn5 cntn4 cntn3 cntn2 cntn1 cntn0
+ cntp11 cntp10 cntp9 cntp8 cntp7 cntp6 cntp5 cntp4 cntp3 cntp2 cntp1 cntp0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
set wr_singlescale
set wr_vecnames
* The counter's bridges are XSPICE devices, for which ngspice drops trtol to 1 and
* takes three times the time points. Keep the sign-off value.
set xtrtol=14
save v(outp) v(outn) v(vtest) v(tapp0) v(start) v(done) v(xcore.br0) v(vrt) v(vr)
+ v(cntp0) v(cntp1) v(cntp2) v(cntp3) v(cntp4) v(cntp5) v(cntp6) v(cntp7) v(cntp8) v(cntp9)
+ v(cntp10) v(cntp11)
+ v(cntn0) v(cntn1) v(cntn2) v(cntn3) v(cntn4) v(cntn5) v(cntn6) v(cntn7) v(cntn8) v(cntn9)
+ v(cntn10) v(cntn11)
tran 0.25n 36.8u 0 0.25n

* COUNTS
let half = @vdd[dc]/2
let count_p = 0*time
let count_n = 0*time
let bit = 0
repeat 12
  let count_p = count_p + 2^bit*(v(cntp$&bit) gt half)
  let count_n = count_n + 2^bit*(v(cntn$&bit) gt half)
  let bit = bit + 1
end
wrdata testmode_count.txt v(outp) v(outn) v(vtest) v(tapp0) v(start) v(done) v(xcore.br0)
+ v(vrt) v(vr) count_p count_n
rusage all
.endc
.end
