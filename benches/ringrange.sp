tbpf replica ring range over the fine bias
* Block bench: vb and vbs are held at 0.15 VDD and then at 0.85 VDD, the ends of the range the loop
* filter can reach, and the tank nodes sit on V_R.

vdd vdd 0 dc {vdd}
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vref refsrc 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rref refsrc ref 100

* fine bias from a bench source, low end then high end
vfine vb 0 pwl(0 {0.15*vdd} 2.5u {0.15*vdd} 2.51u {0.85*vdd})
efine vbs 0 vb 0 1

xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xcore vr vr vr vb vbs vbp en ref 0 xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd 0 tbpf_core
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
save v(xcore.br0) v(tapp0) v(vdd)
tran 0.5n 4u 0 0.5n
let half = 0.5*v(vdd)[0]
meas tran period_low trig v(xcore.br0) val=$&half rise=1 from=1.3u targ v(xcore.br0) val=$&half rise=11 from=1.3u
meas tran period_high trig v(xcore.br0) val=$&half rise=1 from=3.1u targ v(xcore.br0) val=$&half rise=11 from=3.1u
meas tran period_ring_low trig v(tapp0) val=$&half rise=1 from=1.3u targ v(tapp0) val=$&half rise=11 from=1.3u
meas tran period_ring_high trig v(tapp0) val=$&half rise=1 from=3.1u targ v(tapp0) val=$&half rise=11 from=3.1u
let replica_low_mhz = 10/period_low/1e6
let replica_high_mhz = 10/period_high/1e6
let ring_p_low_mhz = 10/period_ring_low/1e6
let ring_p_high_mhz = 10/period_ring_high/1e6
print replica_low_mhz replica_high_mhz ring_p_low_mhz ring_p_high_mhz
rusage all
.endc
.end
