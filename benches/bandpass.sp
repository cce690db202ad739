tbpf bandpass selectivity at the code nearest 1 MHz
.include ../cells/tbpf.spice
.include macro.inc
.param code=15 incm=0.6

* INPUT
* A small kick at CODE 15, the code nearest 1 MHz at tt, gives f0 there, from which the code
* nearest 1 MHz at the run's corner is set. A change of CODE kicks the tank in proportion to the
* step in tail current, so the find runs near the code it looks for. The G_M's start at that code
* rings the tank at up to 70 mV at fast, with a decay time of 2.8 us there, so the main kick comes
* at 10 us, 3.5 us after the code change, and lasts 300 ns, so that what is left of the start, the
* find and the change is small beside it.
.param find=0.15 find_at=3.3u main=0.8 main_at=10u width=200n main_width=300n
vinp srcp 0 pwl(0 {incm} {find_at} {incm} {find_at+5n} {incm+find/2} {find_at+width} {incm+find/2}
+ {find_at+width+5n} {incm} {main_at} {incm} {main_at+5n} {incm+main/2} {main_at+main_width} {incm+main/2}
+ {main_at+main_width+5n} {incm})
vinn srcn 0 pwl(0 {incm} {find_at} {incm} {find_at+5n} {incm-find/2} {find_at+width} {incm-find/2}
+ {find_at+width+5n} {incm} {main_at} {incm} {main_at+5n} {incm-main/2} {main_at+main_width} {incm-main/2}
+ {main_at+main_width+5n} {incm})
vtest test 0 dc 0
vvtest vtest 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(srcp) v(srcn) v(codeval) v(probe2)
stop when time = 6.5u
tran 0.25n 16u 0 0.25n

* code nearest 1 MHz, f0 squared in proportion to 7 + CODE, from the first and third crossing
meas tran first when v(probe2)=0 cross=1 from=3.8u
meas tran last when v(probe2)=0 cross=3 from=3.8u
let f0 = 1/(last - first)
let newcode = floor((7 + 15)*(1e6/f0)^2 - 7 + 0.5)
let newcode = newcode*(newcode gt 0)
let newcode = newcode - (newcode - 127)*(newcode gt 127)
print f0 newcode
alter vcode dc = $&newcode
resume

wrdata bandpass.txt v(srcp) v(srcn) v(outp) v(outn) v(codeval)
rusage all
.endc
.end
