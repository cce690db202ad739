tbpf leaving test mode at CODE 15 and 127
.include ../cells/tbpf.spice
.include macro.inc
.param code=15 incm=0.6

* INPUT AT REST
vinp srcp 0 dc {incm}
vinn srcn 0 dc {incm}

* TEST PINS
* VTEST follows OUTN, which sits on the V_R replica in test mode, so the tank holds no
* difference when TEST falls and any swing after it comes from the macro.
vtest test 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
evtest vtestsrc 0 outn 0 1
rvtest vtestsrc vtest 100

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(test) v(codeval)
stop when time = 7.2u
tran 0.25n 12.5u 0 0.25n

alter vcode dc = 127
resume

wrdata testexit.txt v(outp) v(outn) v(test) v(codeval)
rusage all
.endc
.end
