* two copies of a pair with a MIM, and one resistor at the top
.subckt pair a b vss
xn1 a b vss vss sg13_lv_nmos w=2u l=0.5u m=3   $ 3 um2
xp1 b a vss vss sg13_lv_pmos w=1e-6 l=1e-6     $ 1 um2, sizes in metres
xcap a vss cap_cmim w=10u
+ l=10u                                        $ 100 um2
.ends

.subckt top in out vss
xleft in mid vss pair
xright mid out vss pair
xres in out vss rppd w=0.5u l=20u b=0          $ 10 um2
.ends
