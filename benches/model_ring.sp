tbpf ring and PLL parameters for the real-number model
* Block bench: the PLL locks with tankp dV above V_R and tankn dV below. The offset turns over at
* swap_at and back at return_at, so a linear drift of the rings cancels, and then REF steps from 16
* to 17 MHz.
.param dv=20m swap_at=2.5u return_at=3.1u step_at=3.7u

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)

* REFERENCE, about 0.3 ns edges through 100 Ohm, phase-continuous step of 1 MHz
bref refsrc 0 v = {vdd}*0.5*(1 + tanh(50*sin(6.283185*(16e6*time + 1e6*max(time - step_at, 0)))))
rref refsrc ref 100

* TANK NODES
* Both follow V_R through bench amplifiers.
vswing swing 0 pwl(0 {dv} {swap_at} {dv} {swap_at+10n} {-dv} {return_at} {-dv} {return_at+10n} {dv})
etankp tankp 0 vol = 'v(vr) + v(swing)'
etankn tankn 0 vol = 'v(vr) - v(swing)'

* BLOCKS
xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xcore tankp tankn vr vb vbs vbp en ref 0 xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd 0 tbpf_core
xloop pd en vb vbs vdd 0 tbpf_loop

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

.control
set wr_singlescale
set wr_vecnames
save v(tapp0) v(tapn0) v(xcore.br0) v(vb) v(vr)
tran 0.5n 4.3u 0 0.5n
wrdata model_ring.txt v(tapp0) v(tapn0) v(xcore.br0) v(vb) v(vr)
rusage all
.endc
.end
