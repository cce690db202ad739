.subckt tbpf_bias ibias en vr vrt vbp ibn vdd vss

* ENABLE
xenbp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* INPUT STACK
* The pin current runs through the tail unit diodes, so ibn is IBIAS/34 a unit with no mirror
* in between. The cascode above them sets the pin voltage (0.33 to 0.76 V), and the copies share
* its gate, so their sinks see the unit diodes' drain voltage.
* While EN is low, ibn is pulled to vdd and the diodes are cut from it, so every sink on ibn
* holds its own drain at vss and nothing below it floats.
xinputc ibias ibias ibnd vss sg13_lv_nmos w=0.5u l=2u m=34     $ sets the copies' cascode gate
xibn ibnd ibn vss vss sg13_lv_nmos w=0.5u l=4u m=34            $ 0.147 uA a unit
xibnpass ibnd en ibn vss sg13_lv_nmos w=0.5u l=0.13u
xibnoff ibn en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* With EN low the pin is shorted to vss, because an ideal source feeds it.
xinputoff ibias enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xsinkrefc pref ibias refs vss sg13_lv_nmos w=0.5u l=2u m=17
xsinkref refs ibn vss vss sg13_lv_nmos w=0.5u l=4u m=17        $ 2.5 uA
xsinkvbpc vbp ibias vbps vss sg13_lv_nmos w=0.5u l=2u m=14
xsinkvbp vbps ibn vss vss sg13_lv_nmos w=0.5u l=4u m=14        $ 2.06 uA

* PMOS REFERENCE
xpref pref pref vdd vdd sg13_lv_pmos w=2u l=2u                 $ short, for the sink cascode's headroom at slow
xprefoff pref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsourcevr vr pref vdd vdd sg13_lv_pmos w=2u l=2u m=2           $ 5 uA
xsourcevrt vrt pref vdd vdd sg13_lv_pmos w=2u l=2u m=4         $ 10 uA

* V_R
xvr vr vr vss vss sg13_lv_nmos w=1.5u l=4u                     $ control share density
* The rings kick 45 gates on vr at every edge, so it is decoupled to vss like the tank.
xvrdecouple vr vss cap_cmim w=36.5u l=36.5u                   $ 2 pF
xvroff vr enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* TEST REPLICA
* A diode alone moves 20 mV for 3 uA even at 20 uA, so vrt is a 5 uA diode of the V_R density
* with a slow loop that steers the rest of the 10 uA source to hold it on vr.
xvrt vrt vrt vss vss sg13_lv_nmos w=1.5u l=4u                  $ sets vrt at high frequency
xcorrect vrt hold degenerate vss sg13_lv_nmos w=2u l=1u         $ 2 to 8 uA for +-3 uA load
xdegenerate degenerate vss vss rppd w=0.5u l=39.1u b=0          $ 20 kOhm
xhold hold vss cap_cmim w=31.6u l=31.6u                        $ 1.5 pF, dominant pole
xholdoff hold enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xvrtoff vrt enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* REPLICA AMPLIFIER
xtail tail ibn vss vss sg13_lv_nmos w=0.5u l=4u m=2            $ 0.29 uA
xsense sensed vrt tail vss sg13_lv_nmos w=20u l=4u             $ large for offset
xref refd vr tail vss sg13_lv_nmos w=20u l=4u
xloadsense sensed sensed vdd vdd sg13_lv_pmos w=2u l=4u m=2
xloadref refd refd vdd vdd sg13_lv_pmos w=2u l=4u m=2
xcopy cascode refd vdd vdd sg13_lv_pmos w=2u l=4u m=2
xcascode cascode cascode fold vss sg13_lv_nmos w=2u l=4u m=2
xfold fold fold vss vss sg13_lv_nmos w=2u l=4u m=2
xpush hold sensed vdd vdd sg13_lv_pmos w=2u l=4u               $ half current
xpullc hold cascode pull vss sg13_lv_nmos w=2u l=4u
xpull pull fold vss vss sg13_lv_nmos w=2u l=4u

* PULL-UP BIAS
* Decoupled to vdd, so the pull-up V_SG stays fixed when the supply moves.
xvbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u                    $ 2.0 uA, 25 uA in each ring stage
xvbpoff vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdecouple vbp vdd cap_cmim w=25.8u l=25.8u                     $ 1 pF

* WIRES
cwirevr vr vss 10f                                             $ estimated wire load
cwireibn ibn vss 10f                                           $ estimated wire load
cwireenb enb vss 3f                                            $ estimated wire load
.ends
