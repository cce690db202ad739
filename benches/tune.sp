tbpf tuning range, Q, start-up and power
.include ../cells/tbpf.spice
.include macro.inc
.param code=0 incm=0.6 kick=0.65 width=200n
.param low_at=4u mid_at=12.2u high_at=17u

* INPUT, one short kick for each ring-down: the lowest code, the code nearest 1 MHz, then the highest
vinp srcp 0 pwl(0 {incm} {low_at} {incm} {low_at+5n} {incm+kick/2} {low_at+width} {incm+kick/2}
+ {low_at+width+5n} {incm} {mid_at} {incm} {mid_at+5n} {incm+kick/2} {mid_at+width} {incm+kick/2}
+ {mid_at+width+5n} {incm} {high_at} {incm} {high_at+5n} {incm+kick/2} {high_at+width} {incm+kick/2}
+ {high_at+width+5n} {incm})
vinn srcn 0 pwl(0 {incm} {low_at} {incm} {low_at+5n} {incm-kick/2} {low_at+width} {incm-kick/2}
+ {low_at+width+5n} {incm} {mid_at} {incm} {mid_at+5n} {incm-kick/2} {mid_at+width} {incm-kick/2}
+ {mid_at+width+5n} {incm} {high_at} {incm} {high_at+5n} {incm-kick/2} {high_at+width} {incm-kick/2}
+ {high_at+width+5n} {incm})
vtest test 0 dc 0
vvtest vtest 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(srcp) v(srcn) v(xdut.xcore.br0) v(tapp0) v(tapn0) i(vdd) v(codeval) v(probe2)
stop when time = 12.15u
stop when time = 16.95u
tran 0.25n 20.2u 0 0.25n

* code nearest 1 MHz, from f0 at the lowest code and f0 squared in proportion to 7 + CODE
meas tran first when v(probe2)=0 rise=1 from=4.7u
meas tran last when v(probe2)=0 rise=2 from=4.7u
let f0low = 1/(last - first)
let newcode = floor(7*(1e6/f0low)^2 - 7 + 0.5)
let newcode = newcode*(newcode gt 0)
let newcode = newcode - (newcode - 127)*(newcode gt 127)
print newcode
alter vcode dc = $&newcode
resume

* highest code, last, as its change moves the tank common mode most
alter vcode dc = 127
resume

wrdata tune.txt v(outp) v(outn) v(srcp) v(srcn) v(xdut.xcore.br0) v(tapp0) v(tapn0) i(vdd) v(codeval)
rusage all
.endc
.end
