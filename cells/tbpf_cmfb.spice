.subckt tbpf_cmfb cm vr ibn en tankp tankn ctl trim vdd vss

* ENABLE
* en is the core's run, low in test mode and until both rings run. ibn sits at vdd while EN is
* low, so its inverse, biason, tells the bias apart from power-down.
xidlep idle en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xidlen idle en vss vss sg13_lv_nmos w=0.15u l=0.13u
xrunp run idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrunn run idle vss vss sg13_lv_nmos w=0.3u l=0.13u
xenbp enb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xenbn enb run vss vss sg13_lv_nmos w=0.15u l=0.13u
xbiasonp biason ibn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbiasonn biason ibn vss vss sg13_lv_nmos w=0.15u l=2u        $ long, nearly off at ibn's level
xbiasoffp biasoff biason vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbiasoffn biasoff biason vss vss sg13_lv_nmos w=0.15u l=0.13u

* ERROR AMPLIFIER
* A tail-fed NMOS pair fits, because V_R stays within 0.47 to 0.53 V over the corners.
* Both pair drains see a diode and the NMOS mirror is cascoded, so ctl sets no offset.
* It runs whenever the bias does, so it is settled when run rises.
xtail tailx ibn vss vss sg13_lv_nmos w=0.5u l=4u m=11           $ 1.6 uA
xtailon tail biason tailx vss sg13_lv_nmos w=1u l=0.5u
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

* POWER-DOWN LEVELS
* Minimum length on purpose: a 0.5 um switch leaked 15 nA here at 125 C.
xctloff ctl biasoff vss vss sg13_lv_nmos w=0.15u l=0.13u
xtailoff tail biason vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpulloff pull biasoff vss vss sg13_lv_nmos w=0.15u l=0.13u

* LAG-LEAD
xzero ctl lag vss rppd w=0.5u l=295u b=0                        $ 150 kOhm
xlag lag vss cap_cmim w=41u l=41u                               $ 2.5 pF

* TRIM SOURCES
xtrimref ptrimx ibn vss vss sg13_lv_nmos w=0.5u l=4u m=17       $ 2.5 uA
xtrimon ptrim biason ptrimx vss sg13_lv_nmos w=0.5u l=0.5u
xtrimdiode ptrim ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=5
xtrimoff ptrim biason vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsourcep sourcep ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=18      $ 9 uA
xsourcen sourcen ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=18      $ 9 uA
xsourcecp trimp pcas sourcep vdd sg13_lv_pmos w=8u l=1u
xsourcecn trimn pcas sourcen vdd sg13_lv_pmos w=8u l=1u
xsourcepoff sourcep biason vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xsourcenoff sourcen biason vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* CASCODE BIAS
* The trim pair is cascoded because it loads the tank: an uncascoded sink added about
* 2 uS to each node. The ncas resistor adds a flat offset to a weak-inversion V_GS, which
* keeps sink and cascode saturated from -40 to 125 C with the tank at V_R.
xpcasref pcasx ibn vss vss sg13_lv_nmos w=0.5u l=4u m=2         $ 0.29 uA
xpcason pcas biason pcasx vss sg13_lv_nmos w=0.5u l=0.5u
xpcas pcas pcas vdd vdd sg13_lv_pmos w=0.3u l=12u
xpcasoff pcas biason vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xncasref ncas ptrim vdd vdd sg13_lv_pmos w=2u l=4u m=2          $ 1 uA
xncasshift ncas ncasd vss rppd w=0.5u l=295u b=0                $ 150 kOhm
xncas ncasd ncasd vss vss sg13_lv_nmos w=0.15u l=1u
xncasoff ncas biasoff vss vss sg13_lv_nmos w=0.15u l=0.13u

* TRIM SINKS
xsinkcp trimp ncas sinkp vss sg13_lv_nmos w=8u l=1u
xsinkcn trimn ncas sinkn vss sg13_lv_nmos w=8u l=1u
xsinkp sinkp trim degp vss sg13_lv_nmos w=4u l=0.5u             $ small gate, Rz pole above 10 MHz
xsinkn sinkn trim degn vss sg13_lv_nmos w=4u l=0.5u
xdegp degp vss vss rppd w=0.5u l=15.6u b=0                      $ 8 kOhm, matching and loop gain
xdegn degn vss vss rppd w=0.5u l=15.6u b=0                      $ 8 kOhm
xsinkpoff sinkp biasoff vss vss sg13_lv_nmos w=0.15u l=0.13u
xsinknoff sinkn biasoff vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT STEERING
* Until run rises the trim pair runs into its own sinks' gate instead of the tank, which
* sets trim where sources and sinks balance. At run both outputs move to the tank at once,
* with the sinks already matched to the sources and the amplifier settled.
xtanksp trimp run tankp vss sg13_lv_nmos w=2u l=0.5u
xtanksn trimn run tankn vss sg13_lv_nmos w=2u l=0.5u
xpresetp trimp enb trim vss sg13_lv_nmos w=1u l=0.5u
xpresetn trimn enb trim vss sg13_lv_nmos w=1u l=0.5u

* WIRES
cwirecm cm vss 10f                                              $ estimated wire load
cwirectl ctl vss 5f                                             $ estimated wire load
cwiretrim trim vss 5f                                           $ estimated wire load
cwireidle idle vss 3f                                           $ estimated wire load
cwirerun run vss 3f                                             $ estimated wire load
cwireenb enb vss 3f                                             $ estimated wire load
cwirebiason biason vss 3f                                       $ estimated wire load
cwirebiasoff biasoff vss 3f                                     $ estimated wire load
.ends
