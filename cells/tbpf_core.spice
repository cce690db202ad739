* RING STAGE
* Pull-up is a fixed PMOS current, so every frequency-setting current is NMOS on the pull-down and referenced to vss.
* The pull-up is about five times the largest pull-down total, so the fall alone sets the delay. The inverter
* devices are small because their channel charge drops onto node down at every fall, outside the shares' control.
* At 2 um x 1 um that step took a third of the swing and spread K_VCO 2:1 over corners.
* Nodes up and down are shared diffusions and get no wire load.
.subckt tbpf_core_stage in out ctl fine vr vbp en vdd vss
xsource up vbp vdd vdd sg13_lv_pmos w=2u l=0.5u      $ about 25 uA
xup out in up vdd sg13_lv_pmos w=1u l=0.5u
xdown out in down vss sg13_lv_nmos w=0.5u l=0.5u
xcoarse down vr vss vss sg13_lv_nmos w=1u l=5.2u     $ coarse share, 2.5 uA at V_R
xfine down fine vss vss sg13_lv_nmos w=0.25u l=10u   $ PLL share, 0 to 2 uA
xcontrol down ctl vss vss sg13_lv_nmos w=0.2u l=10u  $ control share, 0.3 uA, K_VCO about 8 MHz/V
* While en is low vbp sits at vdd and the source is off. This small PMOS then pulls a stage with a low
* input high and holds node up of the others, so the ring rests with every node driven.
xrest up en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

* Stage with an enable: its output is held high while run is low, so the ring stops.
.subckt tbpf_core_stage_en in out ctl fine vr vbp run en vdd vss
xsource up vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xrest up en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xup out in up vdd sg13_lv_pmos w=1u l=0.5u
xhold out run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdown out in gate vss sg13_lv_nmos w=0.5u l=0.5u
xgate gate run down vss sg13_lv_nmos w=1u l=0.13u    $ wide, so the stage delay matches the others
xcoarse down vr vss vss sg13_lv_nmos w=1u l=5.2u
xfine down fine vss vss sg13_lv_nmos w=0.25u l=10u
xcontrol down ctl vss vss sg13_lv_nmos w=0.2u l=10u
.ends

* FIVE-STAGE RING
* Each tap is loaded mostly by MIM. Its corner spread of delay per uA offsets that of the control share's gm/I,
* which keeps K_VCO within 6 to 10 MHz/V. At rest t0, t2 and t4 are high.
.subckt tbpf_core_ring t0 t1 t2 t3 t4 ctl fine vr vbp run en vdd vss
x0 t4 t0 ctl fine vr vbp run en vdd vss tbpf_core_stage_en
x1 t0 t1 ctl fine vr vbp en vdd vss tbpf_core_stage
x2 t1 t2 ctl fine vr vbp en vdd vss tbpf_core_stage
x3 t2 t3 ctl fine vr vbp en vdd vss tbpf_core_stage
x4 t3 t4 ctl fine vr vbp en vdd vss tbpf_core_stage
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

* RING BIAS BRANCH
* Every fall of a stage moves the gates of its shares in and out of triode, which kicks the bias net.
* Each signal ring therefore takes its bias through its own RC, so a kick reaches the other ring only
* through two poles.
.subckt tbpf_core_branch shared ring reference vss
xfilter shared ring vss rppd w=0.5u l=192u b=0       $ 100 kOhm
xdecouple ring reference cap_cmim w=25.8u l=25.8u     $ 1 pF, 100 ns
.ends

* TAP BUFFER
* Two small inverters square the slow ring edges. The logic in the core uses L = 0.3 um: with
* minimum length its 50 ps edges stalled the solver at 0.5 ns steps, and 0.2 ns edges cost nothing
* at 16 MHz.
.subckt tbpf_core_buffer in out outb vdd vss
xp1 outb in vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xn1 outb in vss vss sg13_lv_nmos w=0.15u l=0.3u
xp2 out outb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xn2 out outb vss vss sg13_lv_nmos w=0.3u l=0.3u
cwireb outb vss 3f                                    $ estimated wire load
cwire out vss 4f                                      $ estimated wire load
.ends

* Signal-ring taps get a third inverter for the complement. A detector's select moves its output
* node from one data input to the other at every edge of ring N and kicks both inputs by up to 1 V.
* On the first inverter's output that kick reached the ring node through its Miller capacitance,
* and the rings pulled each other whenever their edges met. Behind two inverters that pull is gone.
.subckt tbpf_core_tap_buffer in out outb vdd vss
xp1 middle in vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xn1 middle in vss vss sg13_lv_nmos w=0.15u l=0.3u
xp2 out middle vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xn2 out middle vss vss sg13_lv_nmos w=0.3u l=0.3u
xp3 outb out vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xn3 outb out vss vss sg13_lv_nmos w=0.3u l=0.3u
cwiremiddle middle vss 2f                             $ estimated wire load
cwire out vss 4f                                      $ estimated wire load
cwireb outb vss 3f                                    $ estimated wire load
.ends

* Gate load of a buffer input on a replica tap that nothing reads. Drains sit on the rails,
* so no output switches.
.subckt tbpf_core_tap_load in vdd vss
xp1 vdd in vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xn1 vss in vss vss sg13_lv_nmos w=0.15u l=0.3u
.ends

* TRANSMISSION-GATE SELECT
* y follows one if s is high, zero if s is low. Both data inputs come from strong buffers.
.subckt tbpf_core_select one zero s sb y vdd vss
xn1 y s one vss sg13_lv_nmos w=0.3u l=0.3u
xp1 y sb one vdd sg13_lv_pmos w=0.6u l=0.3u
xn0 y sb zero vss sg13_lv_nmos w=0.3u l=0.3u
xp0 y s zero vdd sg13_lv_pmos w=0.6u l=0.3u
cwire y vss 2f                                        $ estimated wire load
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
cwire xor vss 4f                                      $ estimated wire load
cwireb xorb vss 4f                                    $ estimated wire load
.ends

* PLL DETECTOR
.subckt tbpf_core_pll_detector a ab b bb pd vdd vss
xsame a ab b bb same vdd vss tbpf_core_select
xo pd same vdd vss tbpf_core_inverter
.ends

* RESETTABLE LATCH
* Weak cross-coupled inverters hold q. Strong NMOS pull q low (reset) or qb low (set) from outside,
* so no node sits in an off stack.
.subckt tbpf_core_keeper q qb vdd vss
xpq q qb vdd vdd sg13_lv_pmos w=0.15u l=1u
xnq q qb vss vss sg13_lv_nmos w=0.15u l=1u
xpqb qb q vdd vdd sg13_lv_pmos w=0.15u l=1u
xnqb qb q vss vss sg13_lv_nmos w=0.15u l=1u
cwire q vss 2f                                        $ estimated wire load
cwireb qb vss 2f                                      $ estimated wire load
.ends

* CORE
.subckt tbpf_core tankp tankn vr vb vbs vbp en ref test xor0 xor1 xor2 xor3 xor4
+ xorb0 xorb1 xorb2 xorb3 xorb4 pd run tapp0 tapp1 tapp2 tapp3 tapp4 tapn0 tapn1 tapn2 tapn3 tapn4 vdd vss

* SIGNAL RINGS
* control share on the tank nodes, every bias through the ring's own branch
xringp p0 p1 p2 p3 p4 tankp vbsp vrp vbpp en en vdd vss tbpf_core_ring
xringn n0 n1 n2 n3 n4 tankn vbsn vrn vbpn enn en vdd vss tbpf_core_ring
xfinep vbs vbsp vss vss tbpf_core_branch
xfinen vbs vbsn vss vss tbpf_core_branch
xcoarsep vr vrp vss vss tbpf_core_branch
xcoarsen vr vrn vss vss tbpf_core_branch
* The replica's edges kick vbp, and the signal rings mixed them down to a tank tone at five times
* their frequency difference. The pull-up branches keep those kicks out as well.
xpullupp vbp vbpp vdd vss tbpf_core_branch
xpullupn vbp vbpn vdd vss tbpf_core_branch

* REPLICA RING
* control share on V_R as a tank at rest
xringr r0 r1 r2 r3 r4 vr vb vr vbp en en vdd vss tbpf_core_ring

* MODE CONTROL
* go is high in normal operation. EN low or TEST high clears the start latch, so run is low.
xenb enb en vdd vss tbpf_core_inverter
xgop1 gox test vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xgop2 go enb gox vdd sg13_lv_pmos w=0.6u l=0.3u
xgon1 go test vss vss sg13_lv_nmos w=0.3u l=0.3u
xgon2 go enb vss vss sg13_lv_nmos w=0.3u l=0.3u
xstop stop go vdd vss tbpf_core_inverter
cwirego go vss 2f                                     $ estimated wire load
cwirestop stop vss 2f                                 $ estimated wire load

* STAGGERED START
* Ring N is released on a rising edge of late, about a quarter period after ring P, so the rings
* start near the stable 90 degree lead of P over N and the tank sees no large start-up current.
* After TEST falls the first latch is set only once armgo, go delayed by about 100 ns, is high,
* and the release then needs late low and rising again, so ring N is held for over 100 ns and
* comes to rest. A latch cleared by TEST and set by tap 1 at the same time came up set when
* TEST fell, and ring N restarted mid-cycle.
* While EN is low arm and ready are set, so after EN the first rising edge of late releases it.
xarmdelay go goslow vss vss tbpf_core_branch         $ 100 kOhm and 1 pF, 100 ns
xarmgob armgob goslow vdd vss tbpf_core_inverter
xarmgo armgo armgob vdd vss tbpf_core_inverter
xarm arm armb vdd vss tbpf_core_keeper
xarmreset arm test vss vss sg13_lv_nmos w=0.6u l=0.3u
xarmset1 armb late armx vss sg13_lv_nmos w=0.6u l=0.3u
xarmset2 armx armgo vss vss sg13_lv_nmos w=0.6u l=0.3u
xarmrest armb enb vss vss sg13_lv_nmos w=0.6u l=0.3u
xready ready readyb vdd vss tbpf_core_keeper
xreadyreset ready test vss vss sg13_lv_nmos w=0.6u l=0.3u
xreadyset1 readyb arm readyx vss sg13_lv_nmos w=0.6u l=0.3u
xreadyset2 readyx lateb vss vss sg13_lv_nmos w=0.6u l=0.3u
xreadyrest readyb enb vss vss sg13_lv_nmos w=0.6u l=0.3u
xstart start startb vdd vss tbpf_core_keeper
xstartreset start stop vss vss sg13_lv_nmos w=0.6u l=0.3u
xstartset1 startb late startx vss sg13_lv_nmos w=0.6u l=0.3u
xstartset2 startx ready vss vss sg13_lv_nmos w=0.6u l=0.3u
cwirearmgob armgob vss 1f                             $ estimated wire load
cwirearmx armx vss 1f                                 $ estimated wire load
cwirereadyx readyx vss 1f                             $ estimated wire load
cwirestartx startx vss 1f                             $ estimated wire load
* DELAYED TAP 1
* late is ring P's tap 1 about 3 ns later, through an inverter slowed by a MIM load.
* Released on tap 1 itself, ring N settled 71 degrees behind P after TEST, with the rings
* locked, and 80 and 75 degrees behind at tt and slow after EN, where the rings still run
* slow. A fixed delay moves both toward 90 degrees: 84 to 91 after TEST, 84 and 80 after EN.
* Ring N's tap 1 sees the same gate load.
xlatep1 tapp1 latep1 latep1b vdd vss tbpf_core_tap_buffer
xlated latedb latep1 vdd vss tbpf_core_inverter
xlatecap latedb vss cap_cmim w=12u l=12u             $ 220 fF
xlatep latedb lateb late vdd vss tbpf_core_tap_buffer
xlaten tapn1 vdd vss tbpf_core_tap_load

* RING N ENABLE AND RUN
* In test mode ring N runs on its own, so the counter sees both rings, while run keeps the G_M off.
* testrun is low in test mode. It takes en and test directly, because a path through stop lags en
* and gave ring N a 0.7 ns enable pulse at EN. The PMOS on testx holds that node while EN is low.
xtestn1 testrun test testx vss sg13_lv_nmos w=0.3u l=0.3u
xtestn2 testx en vss vss sg13_lv_nmos w=0.3u l=0.3u
xtestrest testx en vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xtestp1 testrun en vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xtestp2 testrun test vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xennn1 enn startb ennx vss sg13_lv_nmos w=0.3u l=0.3u
xennn2 ennx testrun vss vss sg13_lv_nmos w=0.3u l=0.3u
xennp1 enn startb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xennp2 enn testrun vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xrun run startb vdd vss tbpf_core_inverter
cwiretestrun testrun vss 2f                           $ estimated wire load
cwiretestx testx vss 1f                               $ estimated wire load
cwireennx ennx vss 1f                                 $ estimated wire load
cwireenn enn vss 3f                                   $ estimated wire load
cwirerun run vss 5f                                   $ estimated wire load

* TAP BUFFERS
xbp0 p0 tapp0 bp0b vdd vss tbpf_core_tap_buffer
xbp1 p1 tapp1 bp1b vdd vss tbpf_core_tap_buffer
xbp2 p2 tapp2 bp2b vdd vss tbpf_core_tap_buffer
xbp3 p3 tapp3 bp3b vdd vss tbpf_core_tap_buffer
xbp4 p4 tapp4 bp4b vdd vss tbpf_core_tap_buffer
xbn0 n0 tapn0 bn0b vdd vss tbpf_core_tap_buffer
xbn1 n1 tapn1 bn1b vdd vss tbpf_core_tap_buffer
xbn2 n2 tapn2 bn2b vdd vss tbpf_core_tap_buffer
xbn3 n3 tapn3 bn3b vdd vss tbpf_core_tap_buffer
xbn4 n4 tapn4 bn4b vdd vss tbpf_core_tap_buffer
xbr0 r0 br0 br0b vdd vss tbpf_core_buffer
xbr1 r1 vdd vss tbpf_core_tap_load
xbr2 r2 vdd vss tbpf_core_tap_load
xbr3 r3 vdd vss tbpf_core_tap_load
xbr4 r4 vdd vss tbpf_core_tap_load
xbref ref bref brefb vdd vss tbpf_core_buffer

* TAP-PAIR DETECTORS
xd0 tapp0 bp0b tapn0 bn0b xor0 xorb0 vdd vss tbpf_core_detector
xd1 tapp1 bp1b tapn1 bn1b xor1 xorb1 vdd vss tbpf_core_detector
xd2 tapp2 bp2b tapn2 bn2b xor2 xorb2 vdd vss tbpf_core_detector
xd3 tapp3 bp3b tapn3 bn3b xor3 xorb3 vdd vss tbpf_core_detector
xd4 tapp4 bp4b tapn4 bn4b xor4 xorb4 vdd vss tbpf_core_detector

* PLL DETECTOR
* replica against REF
xdpll br0 br0b bref brefb pd vdd vss tbpf_core_pll_detector

* WIRES
cwp tankp vss 10f                                     $ estimated wire load
cwn tankn vss 10f                                     $ estimated wire load
cwb vb vss 5f                                         $ estimated wire load
cwbs vbs vss 10f                                      $ estimated wire load
* Without their wire, pd and the replica buffer outputs switched within one 0.5 ns step and stalled the solver.
cwpd pd vss 5f                                        $ estimated wire load
cwref ref vss 20f                                     $ estimated wire load
cwtest test vss 5f                                    $ estimated wire load
cwenb enb vss 3f                                      $ estimated wire load
.ends
