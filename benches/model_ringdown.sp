tbpf ring-down of the whole circuit for the real-number model
* One differential kick after start-up at the code that the model bench sets with .param code.
.include ../cells/tbpf.spice
.include macro.inc
.param incm=0.6 kick=0.8 kick_at=2.8u width=200n

vinp srcp 0 pwl(0 {incm} {kick_at} {incm} {kick_at+5n} {incm+kick/2} {kick_at+width} {incm+kick/2}
+ {kick_at+width+5n} {incm})
vinn srcn 0 pwl(0 {incm} {kick_at} {incm} {kick_at+5n} {incm-kick/2} {kick_at+width} {incm-kick/2}
+ {kick_at+width+5n} {incm})
vtest test 0 dc 0
vvtest vtest 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.25n 7.4u 0 0.25n
wrdata model_ringdown.txt v(outp) v(outn)
rusage all
.endc
.end
