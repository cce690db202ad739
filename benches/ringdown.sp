tbpf ring-down at one code, for the integration ladder
.include ../cells/tbpf.spice
.include macro.inc
* CODE is held from EN on. The kick starts at a quarter-period step of REF, so that the ring
* edges fall at a different place among the time points in each run of a rung.
.param code=15 rung=0 phase=0 incm=0.6 kick=0.65 width=200n
.param kick_delay={phase}
.param kick_at={4u + kick_delay*15.625n}
* The lowest code rings at about 0.65 MHz and needs 2 us more for the fit's three cycles.
.param stop={code < 10 ? 10.5u : 8.5u}
.csparam rung={rung}
.csparam stop={stop}

* INPUT, one kick as in tune
vinp srcp 0 pwl(0 {incm} {kick_at} {incm} {kick_at+5n} {incm+kick/2} {kick_at+width} {incm+kick/2}
+ {kick_at+width+5n} {incm})
vinn srcn 0 pwl(0 {incm} {kick_at} {incm} {kick_at+5n} {incm-kick/2} {kick_at+width} {incm-kick/2}
+ {kick_at+width+5n} {incm})
vtest test 0 dc 0
vvtest vtest 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(srcp) v(srcn)

* RUNGS
* Each rung tightens the maximum step and the tolerances together. Rung 0 is the sign-off's own.
if rung = 0
  tran 0.25n $&stop 0 0.25n
end
if rung = 1
  option reltol=3e-4 trtol=7
  tran 0.1n $&stop 0 0.1n
end
if rung = 2
  option reltol=1e-4 trtol=7
  tran 0.05n $&stop 0 0.05n
end
if rung = 3
  option reltol=3e-5 trtol=7
  tran 0.025n $&stop 0 0.025n
end

wrdata ringdown.txt v(outp) v(outn) v(srcp) v(srcn)
rusage all
.endc
.end
