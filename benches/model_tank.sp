tbpf tank admittance and G_M tail for the real-number model
* Block bench with two circuits in one transient, because the operating points of these blocks
* at -40 C are found far more cheaply from EN than by op. CODE steps through 0, 8, 16, 32, 64 and 127.
* Circuit A is the tail bench: the tank nodes held at V_R and every cell steering out of tankp, so
* the difference of the two node currents is five tails. Circuit B holds every block that touches
* the tank nodes, with the core at rest, and a differential 1 MHz current gives C_T and the loss
* between the nodes at each code. Its cells 0 and 1 steer out of tankp, 2 and 3 out of tankn and
* 4 into both, so the tank takes no net current.
.param tone=2u

* SUPPLY, BIAS, INPUT AND CODE
vdd vdd 0 dc {vdd}
ven en 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vrest rest 0 dc 0
vtest test 0 dc 0
vvtest vtest 0 dc 0.5
vhigh high 0 dc {vdd}
vlow low 0 dc 0
vcode0 code0 0 dc 0
vcode1 code1 0 pwl(0 0 33u 0 33.01u {vdd})
vcode2 code2 0 pwl(0 0 33u 0 33.01u {vdd})
vcode3 code3 0 pwl(0 0 9u 0 9.01u {vdd} 15u {vdd} 15.01u 0 33u 0 33.01u {vdd})
vcode4 code4 0 pwl(0 0 15u 0 15.01u {vdd} 21u {vdd} 21.01u 0 33u 0 33.01u {vdd})
vcode5 code5 0 pwl(0 0 21u 0 21.01u {vdd} 27u {vdd} 27.01u 0 33u 0 33.01u {vdd})
vcode6 code6 0 pwl(0 0 27u 0 27.01u {vdd})
vcodea0 codea0 0 pwl(0 0 33u 0 33.01u {vdd})

* A: TAIL
ibiasa vdd ibiasa dc 5u
cbiasa ibiasa 0 1p
rbiasa ibiasa 0 100meg
xbiasa ibiasa en vra vrta vbpa ibna vdd 0 tbpf_bias
etankpa tankpa 0 vra 0 1
etankna tankna 0 vra 0 1
xgma high high high high high low low low low low
+ codea0 code1 code2 code3 code4 code5 code6 en test ibiasa ibna tankpa tankna vdd 0 tbpf_gm

* B: TANK
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
vsrcp srcp 0 dc 0.6
vsrcn srcn 0 dc 0.6
rsrcp srcp inp 500
rsrcn srcn inn 500
xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xtank inp inn tankp tankn cm 0 tbpf_tank
xcmfb cm vr ibn en tankp tankn ctl ctl vdd 0 tbpf_cmfb
xgm high high low low high low low high high high
+ code0 code1 code2 code3 code4 code5 code6 en test ibias ibn tankp tankn vdd 0 tbpf_gm
xtestsw vtest vrt test tankp tankn vdd 0 tbpf_testsw
xcore tankp tankn vr vb vbs vbp rest 0 test xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd 0 tbpf_core
xloop pd rest vb vbs vdd 0 tbpf_loop
cloadp tankp 0 0.5p
cloadn tankn 0 0.5p
itonep 0 tankp sin(0 {tone/2} 1meg)
itonen tankn 0 sin(0 {tone/2} 1meg)

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(inp) i(etankpa) i(etankna)
tran 10n 36u 0 10n
wrdata model_tank.txt v(tankp) v(tankn) v(inp) i(etankpa) i(etankna)
rusage all
.endc
.end
