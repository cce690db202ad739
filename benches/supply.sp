tbpf supply rejection at the code nearest 1 MHz, under mismatch
.include ../cells/tbpf.spice
.include macro.inc
.param code=15 incm=0.6

* INPUT
* A small kick at CODE 15 gives f0 there, from which the code nearest 1 MHz is set. The main
* kick comes after the supply ripple and gives the passband gain.
.param find=0.15 find_at=3.8u main=0.8 main_at=11u width=200n
vinp srcp 0 pwl(0 {incm} {find_at} {incm} {find_at+5n} {incm+find/2} {find_at+width} {incm+find/2}
+ {find_at+width+5n} {incm} {main_at} {incm} {main_at+5n} {incm+main/2} {main_at+width} {incm+main/2}
+ {main_at+width+5n} {incm})
vinn srcn 0 pwl(0 {incm} {find_at} {incm} {find_at+5n} {incm-find/2} {find_at+width} {incm-find/2}
+ {find_at+width+5n} {incm} {main_at} {incm} {main_at+5n} {incm-main/2} {main_at+width} {incm-main/2}
+ {main_at+width+5n} {incm})
vtest test 0 dc 0
vvtest vtest 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(srcp) v(srcn) v(vdd) v(codeval) v(probe2)
stop when time = 6.5u
stop when time = 11u
tran 0.25n 15.5u 0 0.25n

* code nearest 1 MHz, f0 squared in proportion to 7 + CODE
meas tran first when v(probe2)=0 rise=1 from=4.3u
meas tran last when v(probe2)=0 rise=2 from=4.3u
let f0 = 1/(last - first)
let newcode = floor((7 + 15)*(1e6/f0)^2 - 7 + 0.5)
let newcode = newcode*(newcode gt 0)
let newcode = newcode - (newcode - 127)*(newcode gt 127)
print f0 newcode
alter vcode dc = $&newcode

* 20 mVpp 1 MHz trapezoid on the supply, 50 ns edges
alter @vripple[pulse] = [ -10m 10m 0 50n 50n 450n 1u ]
resume

* ripple off for the main kick
alter @vripple[pulse] = [ 0 0 0 50n 50n 450n 1u ]
resume

wrdata supply.txt v(srcp) v(srcn) v(outp) v(outn) v(vdd) v(codeval)
rusage all
.endc
.end
