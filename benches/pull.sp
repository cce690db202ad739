tbpf ring pulling with the tank held at V_R +- dV/2
* Block bench: tbpf_bias, tbpf_core and tbpf_loop with the PLL closed. Each tank node is held through
* 100 Ohm by its own bench source, and dV steps 0, 1 mV, +20 mV and -20 mV.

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

* TANK SOURCES
* They follow V_R through a 0.3 us filter, as the CMFB would, so that no edge on vr reaches
* both control shares through the bench.
evrcopy vrcopy 0 vr 0 1
rvrfilter vrcopy vrslow 1k
cvrfilter vrslow 0 300p
vdelta delta 0 pwl(0 0 9u 0 9.01u 1m 16u 1m 16.01u 20m 20u 20m 20.01u -20m)
bsourcep sourcep 0 v = v(vrslow) + 0.5*v(delta)
bsourcen sourcen 0 v = v(vrslow) - 0.5*v(delta)
rsourcep sourcep tankp 100
rsourcen sourcen tankn 100

* BLOCKS
* Each XOR output carries its G_M cell's gate load, each tap one counter input.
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
set wr_singlescale
set wr_vecnames
* Phases are taken on the ring nodes. The buffered taps also carry the kick of the detectors'
* selects, which moves their edges by up to 0.4 ns where the two rings' edges meet.
* At 0.5 ns steps the integration error alone spreads the phase step per cycle by 15 %.
save v(xcore.p0) v(xcore.n0)
tran 0.2n 24u 0 0.2n
wrdata pull.txt v(xcore.p0) v(xcore.n0)
rusage all
.endc
.end
