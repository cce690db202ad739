* RING STAGE
* Pull-up is a fixed PMOS current, so every frequency-setting current is NMOS on the pull-down and referenced to vss.
* The pull-up is about five times the largest pull-down total, so the fall alone sets the delay. The inverter
* devices are small because their channel charge drops onto node down at every fall, outside the shares' control.
* At 2 um x 1 um that step took a third of the swing and spread K_VCO 2:1 over corners.
.subckt tbpf_core_stage in out ctl fine vr vbp vdd vss
xsource up vbp vdd vdd sg13_lv_pmos w=2u l=0.5u      $ about 25 uA
xup out in up vdd sg13_lv_pmos w=1u l=0.5u
xdown out in down vss sg13_lv_nmos w=0.5u l=0.5u
xcoarse down vr vss vss sg13_lv_nmos w=1u l=5.2u     $ coarse share, 2.5 uA at V_R
xfine down fine vss vss sg13_lv_nmos w=0.25u l=10u   $ PLL share, 0 to 2 uA
xcontrol down ctl vss vss sg13_lv_nmos w=0.2u l=10u  $ control share, 0.3 uA, K_VCO about 8 MHz/V
.ends

* Same stage with an enable: its output is held high while en is low, so the ring stops.
.subckt tbpf_core_stage_en in out ctl fine vr vbp en vdd vss
xsource up vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xup out in up vdd sg13_lv_pmos w=1u l=0.5u
xhold out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdown out in gate vss sg13_lv_nmos w=0.5u l=0.5u
xgate gate en down vss sg13_lv_nmos w=1u l=0.13u     $ wide, so the stage delay matches the others
xcoarse down vr vss vss sg13_lv_nmos w=1u l=5.2u
xfine down fine vss vss sg13_lv_nmos w=0.25u l=10u
xcontrol down ctl vss vss sg13_lv_nmos w=0.2u l=10u
.ends

* FIVE-STAGE RING
* Each tap is loaded mostly by MIM. Its corner spread of delay per uA offsets that of the control share's gm/I,
* which keeps K_VCO within 6 to 10 MHz/V.
.subckt tbpf_core_ring t0 t1 t2 t3 t4 ctl fine vr vbp en vdd vss
x0 t4 t0 ctl fine vr vbp en vdd vss tbpf_core_stage_en
x1 t0 t1 ctl fine vr vbp vdd vss tbpf_core_stage
x2 t1 t2 ctl fine vr vbp vdd vss tbpf_core_stage
x3 t2 t3 ctl fine vr vbp vdd vss tbpf_core_stage
x4 t3 t4 ctl fine vr vbp vdd vss tbpf_core_stage
xload0 t0 vss cap_cmim w=5.2u l=5.2u                 $ 40 fF
xload1 t1 vss cap_cmim w=5.2u l=5.2u
xload2 t2 vss cap_cmim w=5.2u l=5.2u
xload3 t3 vss cap_cmim w=5.2u l=5.2u
xload4 t4 vss cap_cmim w=5.2u l=5.2u
c0 t0 vss 2f                                          $ estimated wire load
c1 t1 vss 2f                                          $ estimated wire load
c2 t2 vss 2f                                          $ estimated wire load
c3 t3 vss 2f                                          $ estimated wire load
c4 t4 vss 2f                                          $ estimated wire load
.ends

* TAP BUFFER
* Two small inverters square the slow ring edges and give both polarities to the detectors.
* The logic in the core uses L = 0.3 um: with minimum length its 50 ps edges stalled the solver
* at 0.5 ns steps, and 0.2 ns edges cost nothing at 16 MHz.
.subckt tbpf_core_buffer in out outb vdd vss
xp1 outb in vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xn1 outb in vss vss sg13_lv_nmos w=0.15u l=0.3u
xp2 out outb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xn2 out outb vss vss sg13_lv_nmos w=0.3u l=0.3u
.ends

* First buffer inverter alone, the load of a replica tap that nothing reads
.subckt tbpf_core_tap_load in vdd vss
xp1 outb in vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xn1 outb in vss vss sg13_lv_nmos w=0.15u l=0.3u
.ends

* TRANSMISSION-GATE SELECT
* y follows one if s is high, zero if s is low. Both data inputs come from strong buffers.
.subckt tbpf_core_select one zero s sb y vdd vss
xn1 y s one vss sg13_lv_nmos w=0.3u l=0.3u
xp1 y sb one vdd sg13_lv_pmos w=0.6u l=0.3u
xn0 y sb zero vss sg13_lv_nmos w=0.3u l=0.3u
xp0 y s zero vdd sg13_lv_pmos w=0.6u l=0.3u
.ends

.subckt tbpf_core_inverter y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.3u
.ends

* PHASE DETECTOR
* XOR and XNOR are selected alike and each drives one steering gate through an inverter,
* so xor and xorb switch together.
.subckt tbpf_core_detector a ab b bb xor xorb vdd vss
xsame a ab b bb same vdd vss tbpf_core_select
xdiff ab a b bb diff vdd vss tbpf_core_select
xo xor same vdd vss tbpf_core_inverter
xob xorb diff vdd vss tbpf_core_inverter
.ends

* PLL DETECTOR
.subckt tbpf_core_pll_detector a ab b bb pd vdd vss
xsame a ab b bb same vdd vss tbpf_core_select
xo pd same vdd vss tbpf_core_inverter
.ends

* CORE
.subckt tbpf_core tankp tankn vr vb vbs vbp en ref test xor0 xor1 xor2 xor3 xor4
+ xorb0 xorb1 xorb2 xorb3 xorb4 pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd vss

* signal rings, control share on the tank nodes
xringp p0 p1 p2 p3 p4 tankp vbs vr vbps en vdd vss tbpf_core_ring
xringn n0 n1 n2 n3 n4 tankn vbs vr vbps enn vdd vss tbpf_core_ring

* pull-up bias of the signal rings
* The replica's edges kick vbp, and the signal rings mixed them down to a tank tone at five times
* their frequency difference. Their own filtered copy keeps those kicks out.
xvbpfilter vbp vbps vss rppd w=0.5u l=196.9u b=0                $ 100 kOhm
xvbpdecouple vbps vdd cap_cmim w=18.2u l=18.2u                $ 0.5 pF, 50 ns

* staggered start
* Ring N is released when ring P's tap 1 first rises, about a quarter period later. The rings then start
* near the stable 90 degree lead of P over N, and the tank sees no large start-up current.
xenb enb en vdd vss tbpf_core_inverter
xlatchp1 lx enb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xlatchp2 enn enbar lx vdd sg13_lv_pmos w=0.6u l=0.3u
xlatchn1 enn enb vss vss sg13_lv_nmos w=0.3u l=0.3u
xlatchn2 enn enbar vss vss sg13_lv_nmos w=0.3u l=0.3u
xsetp1 sx tapp1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xsetp2 enbar enn sx vdd sg13_lv_pmos w=0.6u l=0.3u
xsetn1 enbar tapp1 vss vss sg13_lv_nmos w=0.3u l=0.3u
xsetn2 enbar enn vss vss sg13_lv_nmos w=0.3u l=0.3u
xloadp vdd tapn1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u     $ same gate load on tapn1
xloadn vss tapn1 vss vss sg13_lv_nmos w=0.3u l=0.3u

* G_M release
* The G_M starts once ring N runs. Before that the detectors see a stopped ring, and their full
* current one way gave the tank a 200 mV start-up kick.
xrunb runb enn vdd vss tbpf_core_inverter
xrun run runb vdd vss tbpf_core_inverter

* replica ring, control share on V_R as a tank at rest
xringr r0 r1 r2 r3 r4 vr vb vr vbp en vdd vss tbpf_core_ring

* tap buffers
xbp0 p0 tapp0 bp0b vdd vss tbpf_core_buffer
xbp1 p1 tapp1 bp1b vdd vss tbpf_core_buffer
xbp2 p2 tapp2 bp2b vdd vss tbpf_core_buffer
xbp3 p3 tapp3 bp3b vdd vss tbpf_core_buffer
xbp4 p4 tapp4 bp4b vdd vss tbpf_core_buffer
xbn0 n0 tapn0 bn0b vdd vss tbpf_core_buffer
xbn1 n1 tapn1 bn1b vdd vss tbpf_core_buffer
xbn2 n2 tapn2 bn2b vdd vss tbpf_core_buffer
xbn3 n3 tapn3 bn3b vdd vss tbpf_core_buffer
xbn4 n4 tapn4 bn4b vdd vss tbpf_core_buffer
xbr0 r0 br0 br0b vdd vss tbpf_core_buffer
xbr1 r1 vdd vss tbpf_core_tap_load
xbr2 r2 vdd vss tbpf_core_tap_load
xbr3 r3 vdd vss tbpf_core_tap_load
xbr4 r4 vdd vss tbpf_core_tap_load
xbref ref bref brefb vdd vss tbpf_core_buffer

* tap-pair detectors
xd0 tapp0 bp0b tapn0 bn0b xor0 xorb0 vdd vss tbpf_core_detector
xd1 tapp1 bp1b tapn1 bn1b xor1 xorb1 vdd vss tbpf_core_detector
xd2 tapp2 bp2b tapn2 bn2b xor2 xorb2 vdd vss tbpf_core_detector
xd3 tapp3 bp3b tapn3 bn3b xor3 xorb3 vdd vss tbpf_core_detector
xd4 tapp4 bp4b tapn4 bn4b xor4 xorb4 vdd vss tbpf_core_detector

* PLL detector, replica against REF
xdpll br0 br0b bref brefb pd vdd vss tbpf_core_pll_detector


* estimated wire loads
cwp tankp vss 10f
cwn tankn vss 10f
cwb vb vss 5f
* Without their wire, pd and the replica buffer outputs switched within one 0.5 ns step and stalled the solver.
cwpd pd vss 5f
cwbr0 br0 vss 3f
cwbr0b br0b vss 3f
cwref ref vss 20f
cwbs vbs vss 10f
.ends
