tbpf PLL step response to a REF frequency step
* Block bench: REF moves from 16 to 17 MHz at 2.5 us, after lock, and vb is averaged over the REF ripple.

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
* The bench current source has its own 1 pF and 100 MOhm. An ideal one stalls the solver at the pin.
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)

* REFERENCE, about 0.3 ns edges through 100 Ohm, phase-continuous step of 1 MHz
bref refsrc 0 v = {vdd}*0.5*(1 + tanh(50*sin(6.283185*(16e6*time + 1e6*max(time - 2.5e-6, 0)))))
rref refsrc ref 100

* BLOCKS
* The tank nodes sit on V_R, as they do at rest, and each XOR output carries its G_M cell's gate load.
xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xcore vr vr vr vb vbs vbp en ref 0 xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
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

.control
set wr_singlescale
set wr_vecnames
save v(xcore.br0) v(vb)
tran 0.5n 4.5u 0 0.5n
wrdata pllstep.txt v(xcore.br0) v(vb)
rusage all
.endc
.end
