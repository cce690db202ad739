tbpf ring supply sensitivity at 1 MHz with the PLL closed
* Block bench: tbpf_bias, tbpf_core and tbpf_loop. The tank nodes are held near V_R through 100 Ohm
* and a 20 mVpp 1 MHz sine on the supply starts after lock.
.param ripple_at=4u

* SUPPLY AND BIAS
vsupply supply 0 dc {vdd} sin({vdd} 10m 1meg {ripple_at})
rsupply supply vdd 1
* The bench current source has its own 1 pF and 100 MOhm. An ideal one stalls the solver at the pin.
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)

* REFERENCE, 0.3 ns edges through 100 Ohm
vref refsrc 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rref refsrc ref 100

* TANK SOURCES
* Both follow V_R through the same 0.3 us filter, as the CMFB would, so they carry equal ripple.
evrcopy vrcopy 0 vr 0 1
rvrfilter vrcopy vrslow 1k
cvrfilter vrslow 0 300p
bsourcep sourcep 0 v = v(vrslow) + 0.5*v(offset)
bsourcen sourcen 0 v = v(vrslow) - 0.5*v(offset)
rsourcep sourcep tankp 100
rsourcen sourcen tankn 100

* TANK OFFSET LOOP
* With mismatch the rings run up to a few hundred kHz apart on equal tank nodes, and their beat
* pulls both frequencies at its harmonics, some near 1 MHz. As the gyrator would, the tank offset
* follows the XOR duty and holds the rings together, here through a loop of about 100 kHz
* (20 mV for full duty), which takes 0.5 % off the 1 MHz difference.
bduty duty 0 v = (v(xor0) + v(xor1) + v(xor2) + v(xor3) + v(xor4))/(5*v(vdd))
rduty duty dutyslow 1k
cduty dutyslow 0 80p
boffset offset 0 v = 20m*(1 - 2*v(dutyslow))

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
* Edges are taken on the ring nodes at 0.2 ns steps, as in the pull bench.
save v(xcore.p0) v(xcore.n0) v(xcore.r0) v(vdd) v(offset)
tran 0.2n 9u 0 0.2n
wrdata ringsupply.txt v(xcore.p0) v(xcore.n0) v(xcore.r0) v(vdd) v(offset)
rusage all
.endc
.end
