* SWITCHED G_M CELL
* xor high steers the whole tail out of tankp, so tankp gets -I_tail/2 and tankn +I_tail/2.
* Each side has its own cascode above its steering switch, so common sits at a level set by vgc
* and not by whichever tank node is on. With one cascode under the pair, common followed the tank
* node that was on, and the charge it moved between tankp and tankn at every toggle was a loss of
* several uS across the tank.
.subckt tbpf_gm_cell xor xorb vgn vgc tankp tankn vss
xcascp tankp vgc sidep vss sg13_lv_nmos w=8u l=1u m=4
xcascn tankn vgc siden vss sg13_lv_nmos w=8u l=1u m=4
xsteerp sidep xor common vss sg13_lv_nmos w=8u l=0.13u   $ wide, so the cascodes keep their V_DS at slow
xsteern siden xorb common vss sg13_lv_nmos w=8u l=0.13u
xtail common vgn vss vss sg13_lv_nmos w=8u l=8u m=4     $ I_tail up to 35 uA, V_GS low for the copy at slow and hot
cwirecommon common vss 3f                                $ estimated wire load
.ends

* LOSS SWITCH
* A transmission gate, because the tank common mode sits 0.43 V below VDD at the slow corner.
.subckt tbpf_gm_switch a b on vdd vss
xinvp off on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvn off on vss vss sg13_lv_nmos w=0.15u l=0.13u
xpass a on b vss sg13_lv_nmos w=1u l=0.13u          $ under 3 kOhm against a 122 kOhm half
xpassp a off b vdd sg13_lv_pmos w=2u l=0.13u
cwireoff off vss 3f                                 $ estimated wire load
.ends

* G_M
.subckt tbpf_gm xor0 xor1 xor2 xor3 xor4 xorb0 xorb1 xorb2 xorb3 xorb4
+ code0 code1 code2 code3 code4 code5 code6 en test ibias ibn tankp tankn vdd vss

* ENABLE, low in test mode
xenbp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xonp1 onx enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xonp2 on test onx vdd sg13_lv_pmos w=0.6u l=0.13u
xonn1 on enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xonn2 on test vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffp off on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoffn off on vss vss sg13_lv_nmos w=0.15u l=0.13u

* DAC CASCODE BIAS
* vcas sits one cascode V_GS above a diode at the unit density, so the DAC sinks see the drain
* voltage of the unit diodes. The stack takes its current from ibn copies cascoded by vcas itself,
* and xgenstart carries them while vcas is still low. vcas is held at vss while the G_M is off,
* which turns the whole DAC and the unit reference off.
xgensink genmid ibn vss vss sg13_lv_nmos w=0.5u l=4u m=12      $ 1.76 uA, 8 units
xgencascode genx vcas genmid vss sg13_lv_nmos w=0.3u l=4u m=12
xgenstart genx ibn genmid vss sg13_lv_nmos w=1u l=1u
xgenon pgen on genx vss sg13_lv_nmos w=1u l=0.13u
xgenp pgen pgen vdd vdd sg13_lv_pmos w=1u l=4u
xgenpoff pgen on vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xgencopy vcas pgen vdd vdd sg13_lv_pmos w=1u l=4u
xcasdiode vcas vcas casmid vss sg13_lv_nmos w=0.3u l=4u m=8
xcasunit casmid casmid vss vss sg13_lv_nmos w=0.5u l=4u m=8
xcasoff vcas off vss vss sg13_lv_nmos w=0.15u l=0.13u
xcasmidoff casmid off vss vss sg13_lv_nmos w=0.15u l=0.13u

* UNIT REFERENCE
* L from the test-mode counts is pi/(K_VCO (7 + CODE) I_u M), so I_u is fixed by IBIAS alone.
* 53 copies of the bias block's ibn device feed a PMOS mirror into 35 unit diodes, so the DAC's
* unit is 53/35 IBIAS/34 at every corner, 1 % above the tail unit of 3/2 IBIAS/34 = 0.221 uA,
* because the tail mirror loses 1 to 2.5 % at slow; the delivered unit then falls within -2.8 to
* +2.3 % of 0.221 uA over the corners. The copies' cascode is the bias block's own, on the pin,
* so their drains sit at its diodes' drain voltage. K_VCO spans 2.85 to 1 over the corners, so
* the DAC spans 7 to 134 units. In test mode xprefoff takes the copies' current.
xconst constm ibn vss vss sg13_lv_nmos w=0.5u l=4u m=53          $ 7.8 uA
xconstc pref ibias constm vss sg13_lv_nmos w=0.5u l=2u m=53
xprefdiode pref pref vdd vdd sg13_lv_pmos w=2u l=8u m=12         $ long, as the copy's drain sits 0.1 to 0.7 V lower
xprefoff pref on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xprefcopy unit pref vdd vdd sg13_lv_pmos w=2u l=8u m=12
xunit unit unit vss vss sg13_lv_nmos w=0.5u l=4u m=35           $ 35 units, the DAC's reference
xunitoff unit off vss vss sg13_lv_nmos w=0.15u l=0.13u

* TAIL DAC, (7 + CODE) units
xfixed fixedmid unit vss vss sg13_lv_nmos w=0.5u l=4u m=7
xfixedc vgp vcas fixedmid vss sg13_lv_nmos w=0.3u l=4u m=7
xu0 m0 unit vss vss sg13_lv_nmos w=0.5u l=4u m=1
xu1 m1 unit vss vss sg13_lv_nmos w=0.5u l=4u m=2
xu2 m2 unit vss vss sg13_lv_nmos w=0.5u l=4u m=4
xu3 m3 unit vss vss sg13_lv_nmos w=0.5u l=4u m=8
xu4 m4 unit vss vss sg13_lv_nmos w=0.5u l=4u m=16
xu5 m5 unit vss vss sg13_lv_nmos w=0.5u l=4u m=32
xu6 m6 unit vss vss sg13_lv_nmos w=0.5u l=4u m=64
xc0 s0 vcas m0 vss sg13_lv_nmos w=0.3u l=4u m=1
xc1 s1 vcas m1 vss sg13_lv_nmos w=0.3u l=4u m=2
xc2 s2 vcas m2 vss sg13_lv_nmos w=0.3u l=4u m=4
xc3 s3 vcas m3 vss sg13_lv_nmos w=0.3u l=4u m=8
xc4 s4 vcas m4 vss sg13_lv_nmos w=0.3u l=4u m=16
xc5 s5 vcas m5 vss sg13_lv_nmos w=0.3u l=4u m=32
xc6 s6 vcas m6 vss sg13_lv_nmos w=0.3u l=4u m=64

* CODE SWITCHES
* A bit that is low dumps its units into vdd instead of leaving them at vss. The off switch then
* has its source above its gate, because at 125 C a switch with V_GS = 0 and 1 V across it
* leaked 3 % of the lowest code's current into vgp.
xs0 vgp code0 s0 vss sg13_lv_nmos w=0.5u l=0.13u
xs1 vgp code1 s1 vss sg13_lv_nmos w=0.5u l=0.13u
xs2 vgp code2 s2 vss sg13_lv_nmos w=0.5u l=0.13u
xs3 vgp code3 s3 vss sg13_lv_nmos w=0.5u l=0.13u
xs4 vgp code4 s4 vss sg13_lv_nmos w=1u l=0.13u
xs5 vgp code5 s5 vss sg13_lv_nmos w=2u l=0.13u
xs6 vgp code6 s6 vss sg13_lv_nmos w=4u l=0.13u
xd0 s0 code0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xd1 s1 code1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xd2 s2 code2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xd3 s3 code3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xd4 s4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd5 s5 code5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd6 s6 code6 vdd vdd sg13_lv_pmos w=1u l=0.13u

* PMOS MIRROR
* Long devices, because the copy's drain sits up to 0.85 V away from the diode's.
xdiodep vgp vgp vdd vdd sg13_lv_pmos w=3u l=6u m=32
xoffgp vgp on vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcopy vgc vgp vdd vdd sg13_lv_pmos w=3u l=6u m=16       $ half, to save power at the top code

* TAIL REFERENCE
* The stack carries half a tail's current in a cascode twice as wide, so the tails' side nodes
* sit below vgn and their cascodes keep their V_DS at slow, CODE 127. xrefsteer carries the drop
* of an on steering switch into the stack.
xdiodec vgc vgc refx vss sg13_lv_nmos w=8u l=1u m=8
xrefsteer refx vdd vgn vss sg13_lv_nmos w=4u l=0.13u
xdioden vgn vgn vss vss sg13_lv_nmos w=8u l=8u m=2         $ I_tail/2
xoffgc vgc off vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffgn vgn off vss vss sg13_lv_nmos w=0.15u l=0.13u

* HALF-TAILS
* Their own quarter-current reference, so that the DAC's PMOS mirror carries no tank load.
xhalfrefc vgh vgc hrefx vss sg13_lv_nmos w=8u l=1u
xhalfsteer hrefx vdd hrefmid vss sg13_lv_nmos w=2u l=0.13u
xhalfref hrefmid vgn vss vss sg13_lv_nmos w=8u l=8u
xhalfdiode vgh vgh vdd vdd sg13_lv_pmos w=2u l=2u
xhalfoff vgh on vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xhalfp tankp vgh vdd vdd sg13_lv_pmos w=2u l=2u m=10     $ 2.5 I_tail, five half-tails
xhalfn tankn vgh vdd vdd sg13_lv_pmos w=2u l=2u m=10

* CELLS
xcell0 xor0 xorb0 vgn vgc tankp tankn vss tbpf_gm_cell
xcell1 xor1 xorb1 vgn vgc tankp tankn vss tbpf_gm_cell
xcell2 xor2 xorb2 vgn vgc tankp tankn vss tbpf_gm_cell
xcell3 xor3 xorb3 vgn vgc tankp tankn vss tbpf_gm_cell
xcell4 xor4 xorb4 vgn vgc tankp tankn vss tbpf_gm_cell

* CODE-SCALED LOSS
* The loop delay gives the tank a negative conductance in proportion to I_tail, largest at slow and
* cold, so the switched branches add about as much loss with every unit of CODE. The fixed branch
* sets Q near 1 MHz. Bit 6 takes a larger unit, because the negative conductance grows with f0
* squared and the top codes at slow ring highest. They are resistors, because a diode pair would
* compress within 80 mV. Each branch is split at a switch on the tank common mode. Codes below 8
* switch nothing, as a unit there would be a 6 MOhm resistor.
xlossfp tankp lossf vss rppd w=0.5u l=545.8u b=0             $ 1.8 uS, fixed
xlossfn lossf tankn vss rppd w=0.5u l=545.8u b=0
xloss3p tankp loss3p vss rppd w=0.5u l=769.0u b=0             $ 8 units of 0.16 uS
xloss3n loss3n tankn vss rppd w=0.5u l=769.0u b=0
xswitch3 loss3p loss3n code3 vdd vss tbpf_gm_switch
xloss4p tankp loss4p vss rppd w=0.5u l=384.5u b=0             $ 16 units
xloss4n loss4n tankn vss rppd w=0.5u l=384.5u b=0
xswitch4 loss4p loss4n code4 vdd vss tbpf_gm_switch
xloss5p tankp loss5p vss rppd w=0.5u l=192.3u b=0             $ 32 units
xloss5n loss5n tankn vss rppd w=0.5u l=192.3u b=0
xswitch5 loss5p loss5n code5 vdd vss tbpf_gm_switch
xloss6p tankp loss6p vss rppd w=0.5u l=80.9u b=0              $ 64 units of 0.19 uS
xloss6n loss6n tankn vss rppd w=0.5u l=80.9u b=0
xswitch6 loss6p loss6n code6 vdd vss tbpf_gm_switch

* WIRES
cwgp vgp vss 20f                                             $ estimated wire load
cwgn vgn vss 20f                                             $ estimated wire load
cwunit unit vss 20f                                          $ estimated wire load
cwpref pref vss 5f                                           $ estimated wire load
cwgc vgc vss 10f                                             $ estimated wire load
cwcas vcas vss 10f                                           $ estimated wire load
cwp tankp vss 15f                                            $ estimated wire load
cwn tankn vss 15f                                            $ estimated wire load
cwenb enb vss 3f                                             $ estimated wire load
cwonx onx vss 2f                                             $ estimated wire load
cwon on vss 5f                                               $ estimated wire load
cwoff off vss 5f                                             $ estimated wire load
.ends
