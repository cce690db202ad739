tbpf ring K_VCO from the tank input
* Block bench: the PLL is closed, tankn sits on V_R and tankp is stepped from V_R + 20 mV to V_R - 20 mV.

vdd vdd 0 dc {vdd}
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vref refsrc 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rref refsrc ref 100

* tank nodes follow V_R through bench amplifiers
etankp tankpr 0 vr 0 1
vstep tankp tankpr pwl(0 20m 7u 20m 7.01u -20m)
etankn tankn 0 vr 0 1

xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xcore tankp tankn vr vb vbs vbp en ref 0 xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd 0 tbpf_core
xloop pd en vb vbs vdd 0 tbpf_loop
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

.control
* The first window opens at 5.5 us, because at the slow corner the pull-up bias of the signal rings
* settles for about 3 us after EN.
save v(tapp0) v(tapn0) v(xcore.br0) v(vr)
tran 0.5n 9u 0 0.5n
meas tran period_high trig v(tapp0) val=0.6 rise=1 from=5.5u targ v(tapp0) val=0.6 rise=21 from=5.5u
meas tran period_low trig v(tapp0) val=0.6 rise=1 from=7.5u targ v(tapp0) val=0.6 rise=21 from=7.5u
meas tran period_n trig v(tapn0) val=0.6 rise=1 from=7.5u targ v(tapn0) val=0.6 rise=21 from=7.5u
meas tran period_r trig v(xcore.br0) val=0.6 rise=1 from=7.5u targ v(xcore.br0) val=0.6 rise=21 from=7.5u
meas tran vr_level avg v(vr) from=7.5u to=9u
let f_high_mhz = 20/period_high/1e6
let f_low_mhz = 20/period_low/1e6
let f_ring_n_mhz = 20/period_n/1e6
let f_replica_mhz = 20/period_r/1e6
let kvco_mhz_per_v = (f_high_mhz - f_low_mhz)/0.04
print f_high_mhz f_low_mhz f_ring_n_mhz f_replica_mhz kvco_mhz_per_v
rusage all
.endc
.end
