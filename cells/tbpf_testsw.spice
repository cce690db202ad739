.subckt tbpf_testsw vtest vrt test tankp tankn vdd vss

* LOCAL INVERTER
xinvp testb test vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvn testb test vss vss sg13_lv_nmos w=0.15u l=0.13u

* TRANSMISSION GATES
* L = 0.5 um gives the lowest on-resistance for the gate area at the slow corner, where
* both devices are near threshold around 0.6 V: 4.3 kOhm at worst.
xpassnp tankp test vtest vss sg13_lv_nmos w=3u l=0.5u
xpasspp tankp testb vtest vdd sg13_lv_pmos w=8u l=0.5u
xpassnn tankn test vrt vss sg13_lv_nmos w=3u l=0.5u
xpasspn tankn testb vrt vdd sg13_lv_pmos w=8u l=0.5u

* WIRES
cwiretestb testb vss 3f                                       $ estimated wire load
.ends
