tbpf loop delay from a tank step to the G_M current
* Block bench: tbpf_bias, tbpf_core, tbpf_loop and tbpf_gm at CODE 19 with the PLL closed. Each tank
* node is held through 100 Ohm by its own bench source, and dV steps from 0 to 20 mV at 5 us.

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

* CODE 19
vcode0 code0 0 dc {vdd}
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc {vdd}
vcode5 code5 0 dc 0
vcode6 code6 0 dc 0

* TANK SOURCES
* They follow V_R through a 1 us filter, as the CMFB would. The G_M current into each node returns
* through its 100 Ohm.
evrcopy vrcopy 0 vr 0 1
rvrfilter vrcopy vrslow 1k
cvrfilter vrslow 0 1n
* The first 20 mV, while EN is low and the G_M is off, measure the code-scaled loss between the nodes.
vdelta delta 0 pwl(0 20m 90n 20m 91n 0 5u 0 5.001u 20m)
bsourcep sourcep 0 v = v(vrslow) + 0.5*v(delta)
bsourcen sourcen 0 v = v(vrslow) - 0.5*v(delta)
rsourcep sourcep tankp 100
rsourcen sourcen tankn 100

* BLOCKS
xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xcore tankp tankn vr vb vbs vbp en ref 0 xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd 0 tbpf_core
xloop pd en vb vbs vdd 0 tbpf_loop
xgm xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4 code0 code1 code2 code3 code4 code5 code6
+ run 0 ibias ibn tankp tankn vdd 0 tbpf_gm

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
save v(tankp) v(tankn) v(sourcep) v(sourcen) v(tapp0) v(delta)
tran 0.25n 6.5u 0 0.25n
let inductor = 0.5*((v(tankn) - v(sourcen)) - (v(tankp) - v(sourcep)))/100
let across = v(tankp) - v(tankn)
wrdata loop_delay.txt inductor across v(tapp0) v(delta)
rusage all
.endc
.end
