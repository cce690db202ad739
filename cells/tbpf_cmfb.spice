.subckt tbpf_cmfb cm vr ibn en tankp tankn ctl trim vdd vss

* ENABLE
* en is the core's run, low in test mode and until both rings run.
xidlep idle en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xidlen idle en vss vss sg13_lv_nmos w=0.15u l=0.13u
xrunp run idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrunn run idle vss vss sg13_lv_nmos w=0.3u l=0.13u
xenbp enb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xenbn enb run vss vss sg13_lv_nmos w=0.15u l=0.13u

* ERROR AMPLIFIER
* A tail-fed NMOS pair fits, because V_R stays within 0.47 to 0.53 V over the corners.
* Both pair drains see a diode and the NMOS mirror is cascoded, so ctl sets no offset.
xtail tailx ibn vss vss sg13_lv_nmos w=0.5u l=4u m=11           $ 1.6 uA
xtailon tail run tailx vss sg13_lv_nmos w=1u l=0.5u
xsense sensed cm tail vss sg13_lv_nmos w=20u l=4u               $ large for offset
xref refd vr tail vss sg13_lv_nmos w=20u l=4u
xloadsense sensed sensed vdd vdd sg13_lv_pmos w=1u l=2u m=2     $ small for the mirror pole
xloadref refd refd vdd vdd sg13_lv_pmos w=1u l=2u m=2
xcopy cascode refd vdd vdd sg13_lv_pmos w=1u l=2u m=2
xcascode cascode cascode fold vss sg13_lv_nmos w=1.4u l=2.8u m=2
xfold fold fold vss vss sg13_lv_nmos w=1.4u l=2.8u m=2
xpush ctl sensed vdd vdd sg13_lv_pmos w=1u l=2u                 $ half current
xpullc ctl cascode pull vss sg13_lv_nmos w=1.4u l=2.8u
xpull pull fold vss vss sg13_lv_nmos w=1.4u l=2.8u

* Minimum length on purpose: a 0.5 um switch leaked 15 nA here at 125 C.
xctloff ctl enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* LAG-LEAD
xzero ctl lag vss rppd w=0.5u l=295u b=0                        $ 150 kOhm
xlag lag vss cap_cmim w=41u l=41u                               $ 2.5 pF

* TRIM SOURCES
xtrimref ptrimx ibn vss vss sg13_lv_nmos w=0.5u l=4u m=17       $ 2.5 uA
xtrimon ptrim run ptrimx vss sg13_lv_nmos w=0.5u l=0.5u
xtrimdiode ptrim ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=5
xtrimoff ptrim run vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsourcep sourcep ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=18      $ 9 uA
xsourcen sourcen ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=18      $ 9 uA
xsourcecp tankp pcas sourcep vdd sg13_lv_pmos w=8u l=1u
xsourcecn tankn pcas sourcen vdd sg13_lv_pmos w=8u l=1u

* CASCODE BIAS
* The trim pair is cascoded because it loads the tank: an uncascoded sink added about
* 2 uS to each node. The ncas resistor adds a flat offset to a weak-inversion V_GS, which
* keeps sink and cascode saturated from -40 to 125 C with the tank at V_R.
xpcasref pcasx ibn vss vss sg13_lv_nmos w=0.5u l=4u m=2         $ 0.29 uA
xpcason pcas run pcasx vss sg13_lv_nmos w=0.5u l=0.5u
xpcas pcas pcas vdd vdd sg13_lv_pmos w=0.3u l=12u
xncasref ncas ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=2          $ 1 uA
xncasshift ncas ncasd vss rppd w=0.5u l=295u b=0                $ 150 kOhm
xncas ncasd ncasd vss vss sg13_lv_nmos w=0.15u l=1u
xncasoff ncas enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* TRIM SINKS
xsinkcp tankp ncas sinkp vss sg13_lv_nmos w=8u l=1u
xsinkcn tankn ncas sinkn vss sg13_lv_nmos w=8u l=1u
xsinkp sinkp trim degp vss sg13_lv_nmos w=4u l=0.5u             $ small gate, Rz pole above 10 MHz
xsinkn sinkn trim degn vss sg13_lv_nmos w=4u l=0.5u
xdegp degp vss vss rppd w=0.5u l=15.6u b=0                      $ 8 kOhm, matching and loop gain
xdegn degn vss vss rppd w=0.5u l=15.6u b=0                      $ 8 kOhm

* WIRES
cwirecm cm vss 10f                                              $ estimated wire load
cwirectl ctl vss 5f                                             $ estimated wire load
cwiretrim trim vss 5f                                           $ estimated wire load
.ends
