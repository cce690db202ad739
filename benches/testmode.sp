tbpf test mode: L from ring counts against L from the current ramp
.include ../cells/tbpf.spice
* CODE 19 is the code nearest 1 MHz at the typical corner, where the filter is used. Its tail
* unit current (0.176 uA) sits mid-way in the DAC's 0.150 to 0.191 uA spread over the codes.
.param code=19 incm=0.6 cm_guess=0.5

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
* The bench current source has its own 1 pF and 100 MOhm. An ideal one stalls the solver at the pin.
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)

* REFERENCE, 0.3 ns edges through 100 Ohm
vref refsrc 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rref refsrc ref 100

* CODE
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)-2*floor(code/8)}
.param c3={floor(code/8)-2*floor(code/16)} c4={floor(code/16)-2*floor(code/32)}
.param c5={floor(code/32)-2*floor(code/64)} c6={floor(code/64)}
vcode0 code0 0 dc {c0*vdd}
vcode1 code1 0 dc {c1*vdd}
vcode2 code2 0 dc {c2*vdd}
vcode3 code3 0 dc {c3*vdd}
vcode4 code4 0 dc {c4*vdd}
vcode5 code5 0 dc {c5*vdd}
vcode6 code6 0 dc {c6*vdd}

* INPUT, 1 kOhm differential source at rest
vinp srcp 0 dc {incm}
vinn srcn 0 dc {incm}
rsrcp srcp inp 500
rsrcn srcn inn 500

* TEST PINS
* TEST and START follow a fixed schedule after the ramp, which ends at 5.22 us. Each START rises
* 10 ns before a REF edge, so its window opens 0.26 us later and closes 16 us after that, and
* DONE follows within six REF cycles while both rings run. The next START comes 267 REF cycles
* after the last, and TEST falls as long after the second. VTEST is set from the tank common
* mode by alter during the run.
vtestmode test 0 pwl(0 0 5.5u 0 5.501u {vdd} 38.989u {vdd} 38.99u 0)
vvtest vtestsrc 0 dc {cm_guess}
rvtest vtestsrc vtest 100
vstart start 0 pwl(0 0 5.615u 0 5.616u {vdd} 5.815u {vdd} 5.816u 0
+ 22.3025u 0 22.3035u {vdd} 22.5025u {vdd} 22.5035u 0)

* RAMP SOURCES
* Both tank nodes are tied to bench sources through 100 Ohm for the ramp only. The switch is a
* bench element at the pins and carries the 100 Ohm as its on-resistance.
vdrivep drivep 0 dc {cm_guess}
vdriven driven 0 dc {cm_guess}
vconnect connect 0 dc 0
sdrivep drivep outp connect 0 rampswitch
sdriven driven outn connect 0 rampswitch
.model rampswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* MACRO AND LOAD
xdut inp inn outp outn ref ibias en code0 code1 code2 code3 code4 code5 code6 test vtest
+ tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd 0 tbpf
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* COUNTER PINS, about one logic input each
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
* ngspice lowers the case of sim_args, so the model is named relative to the run folder
* (build/signoff/CONFIG/spec/testmode/CORNER), which holds no capitals.
.model counter d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../../../../cosim/tbpf_counter.vvp"]

* CNT_N comes back as well, because ring N's count shows how far ring P pulls it.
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
save v(outp) v(outn) i(vdrivep) i(vdriven) v(connect) v(tapp0) v(tapn0) v(test) v(start) v(done)
+ v(xdut.vr) v(xdut.xor0)
+ v(cntp0) v(cntp1) v(cntp2) v(cntp3) v(cntp4) v(cntp5) v(cntp6) v(cntp7) v(cntp8) v(cntp9)
+ v(cntp10) v(cntp11)
+ v(cntn0) v(cntn1) v(cntn2) v(cntn3) v(cntn4) v(cntn5) v(cntn6) v(cntn7) v(cntn8) v(cntn9)
+ v(cntn10) v(cntn11)
stop when time = 3.6u
stop when time = 22.025u
stop when time = 38.72u
tran 0.25n 41.99u 0 0.25n

* TANK COMMON MODE AND OFFSET, TEST LOW
* The common mode swings by several hundred mV for 3 us after EN, so it is read as late as the
* two windows allow. The differential level wanders by about 20 mV beside the start-up ringing,
* which makes single crossings unreliable, so the offset is its average over about two periods.
let common = (v(outp) + v(outn))/2
let differential = v(outp) - v(outn)
meas tran vcm avg common from=3.1u to=3.6u
meas tran vos avg differential from=1.6u to=3.6u

* RAMP, +20 mV then -20 mV about the offset
* The ramp starts at a fixed time. What is left of the ringing then puts up to about 3 uA into
* the G_M at the start, and 0.8 us steps keep the detectors clear of their limits.
let connect_at = 3.62e-6
let reverse_at = connect_at + 0.8e-6
let release_at = connect_at + 1.6e-6
let level = vcm + 0.05
alter vvtest dc = $&level
stop when time = $&connect_at
resume
let level = vcm + vos/2 + 0.01
alter vdrivep dc = $&level
let level = vcm - vos/2 - 0.01
alter vdriven dc = $&level
alter vconnect dc = 1
stop when time = $&reverse_at
resume
let level = vcm + vos/2 - 0.01
alter vdrivep dc = $&level
let level = vcm - vos/2 + 0.01
alter vdriven dc = $&level
stop when time = $&release_at
resume
alter vconnect dc = 0

* FIRST WINDOW, VTEST = V_CM + 50 mV
resume

* SECOND WINDOW, VTEST = V_CM - 50 mV
let level = vcm - 0.05
alter vvtest dc = $&level
resume

* EXIT FROM TEST MODE
* VTEST returns to V_CM before TEST falls, so the exit swing is not a ring-down from the
* second window's 50 mV.
alter vvtest dc = $&vcm
resume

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
wrdata testmode.txt v(outp) v(outn) i(vdrivep) i(vdriven) v(connect) v(tapp0) v(tapn0) v(test)
+ v(start) v(done) count_p count_n v(xdut.vr) v(xdut.xor0)
rusage all
.endc
.end
