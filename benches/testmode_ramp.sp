tbpf test mode: tank common mode and L from the current ramp, whole circuit
.include ../cells/tbpf.spice
.include macro.inc
* CODE 15 is the code nearest 1 MHz at the typical corner, where the filter is used.
.param code=15 incm=0.6 cm_guess=0.5

* INPUT AT REST
vinp srcp 0 dc {incm}
vinn srcn 0 dc {incm}

* TEST PINS, normal mode throughout
vtest test 0 dc 0
vvtest vtest 0 dc {cm_guess}

* RAMP SOURCES
* Both tank nodes are tied to bench sources through 100 Ohm for the ramp only. The switch is a
* bench element at the pins and carries the 100 Ohm as its on-resistance.
vdrivep drivep 0 dc {cm_guess}
vdriven driven 0 dc {cm_guess}
vconnect connect 0 dc 0
sdrivep drivep outp connect 0 rampswitch
sdriven driven outn connect 0 rampswitch
.model rampswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vdrivep) i(vdriven) v(connect) v(tapp0) v(tapn0) v(xdut.xor0)
stop when time = 4u
tran 0.25n 5.65u 0 0.25n

* TANK COMMON MODE AND OFFSET
* The common mode is within 5 mV of its final level by 4 us at every corner. The differential
* level wanders beside what is left of the start-up ringing, so the offset is its average
* over 2 us.
let common = (v(outp) + v(outn))/2
let differential = v(outp) - v(outn)
meas tran vcm avg common from=3.5u to=4u
meas tran vos avg differential from=2u to=4u

* RAMP, +20 mV then -20 mV about the offset
let connect_at = 4.02e-6
let reverse_at = connect_at + 0.8e-6
let release_at = connect_at + 1.6e-6
stop when time = $&connect_at
resume
let level = vcm + vos/2 + 0.01
alter vdrivep dc = $&level
let level = vcm - vos/2 - 0.01
alter vdriven dc = $&level
alter vconnect dc = 1
stop when time = $&reverse_at
resume
let level = vcm + vos/2 - 0.01
alter vdrivep dc = $&level
let level = vcm - vos/2 + 0.01
alter vdriven dc = $&level
stop when time = $&release_at
resume
alter vconnect dc = 0
resume

wrdata testmode_ramp.txt v(outp) v(outn) i(vdrivep) i(vdriven) v(connect) v(tapp0) v(tapn0)
+ v(xdut.xor0)
rusage all
.endc
.end
