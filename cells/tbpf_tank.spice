.subckt tbpf_tank inp inn tankp tankn cm vss

* INPUT RESISTORS
xinp inp tankp vss rppd w=0.5u l=261.63u b=0              $ 133 kOhm
xinn inn tankn vss rppd w=0.5u l=261.63u b=0              $ 133 kOhm

* SENSE DIVIDER
* The kit's rppd model includes the body capacitance to bn, lumped at the two ends of an
* instance, so each 2 MOhm half is four 500 kOhm segments to spread it along the line.
xsensep1 tankp sensep1 vss rppd w=0.5u l=984.3u b=0
xsensep2 sensep1 sensep2 vss rppd w=0.5u l=984.3u b=0
xsensep3 sensep2 sensep3 vss rppd w=0.5u l=984.3u b=0
xsensep4 sensep3 cm vss rppd w=0.5u l=984.3u b=0
xsensen1 cm sensen1 vss rppd w=0.5u l=984.3u b=0
xsensen2 sensen1 sensen2 vss rppd w=0.5u l=984.3u b=0
xsensen3 sensen2 sensen3 vss rppd w=0.5u l=984.3u b=0
xsensen4 sensen3 tankn vss rppd w=0.5u l=984.3u b=0

* SENSE BRIDGES
* Without them the line's own RC lags the tap by about 90 degrees at 1 MHz.
xbridgep tankp cm cap_cmim w=18.2u l=18.2u                $ 0.5 pF
xbridgen cm tankn cap_cmim w=18.2u l=18.2u                $ 0.5 pF

* TANK CAPACITANCE
xcommonp tankp vss cap_cmim w=51.6u l=51.6u               $ 4 pF
xcommonn tankn vss cap_cmim w=51.6u l=51.6u               $ 4 pF
xdiff1 tankp tankn cap_cmim w=50.56u l=50.56u             $ 3.84 pF, trimmed for 10.0 pF
xdiff2 tankn tankp cap_cmim w=50.56u l=50.56u             $ 3.84 pF, plates swapped for balance
.ends
