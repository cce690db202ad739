tbpf gain compression at the lowest and highest codes
.include ../cells/tbpf.spice
.include macro.inc
.param code=0 incm=0.6 kick=0.4

* INPUT
* A kick at each code for its ring-down, then a tone that the control script starts at the
* measured f0 and grows exponentially, which keeps the envelope's lag behind the drive a
* constant factor while the tank is linear. The first kick comes once the start-up ringing
* has mostly died away.
vcmp cmp 0 dc {incm}
vkickp kickp cmp pwl(0 0 3.8u 0 3.805u {kick/2} 4u {kick/2} 4.005u 0
+ 21u 0 21.005u {kick/2} 21.2u {kick/2} 21.205u 0)
vtonep srcp kickp sin(0 0 1meg)
vcmn cmn 0 dc {incm}
vkickn kickn cmn pwl(0 0 3.8u 0 3.805u {-kick/2} 4u {-kick/2} 4.005u 0
+ 21u 0 21.005u {-kick/2} 21.2u {-kick/2} 21.205u 0)
vtonen srcn kickn sin(0 0 1meg)
vtest test 0 dc 0
vvtest vtest 0 dc 0.5

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(srcp) v(srcn)
stop when time = 6.8u
stop when time = 20.8u
stop when time = 23.8u
tran 0.25n 30.8u 0 0.25n

* LOWEST CODE
* f0 from the ring-down before the tone: the strongest line on a 50 kHz grid, then the
* turn of its phase between the first and last periods of the window. The grid starts
* above 1/(to - from), so that a period fits the window.
let from = 4.1u
let to = 6.8u
let lowest = 0.4e6
let highest = 1.2e6
let spacing = 0.05e6
let diff = v(outp) - v(outn)
meas tran level avg diff from=$&from to=$&to
let swing = diff - level
let best = 0
let f = lowest
let trial = lowest
while trial le highest
  let cosine = swing*cos(2*pi*trial*time)
  let sine = swing*sin(2*pi*trial*time)
  meas tran c1 avg cosine from=$&from to=$&to
  meas tran s1 avg sine from=$&from to=$&to
  if c1^2 + s1^2 gt best
    let best = c1^2 + s1^2
    let f = trial
  end
  let trial = trial + spacing
end
repeat 3
  let period = 1/f
  let cosine = swing*cos(2*pi*f*time)
  let sine = swing*sin(2*pi*f*time)
  let early = from + period
  let late = to - period
  meas tran c1 avg cosine from=$&from to=$&early
  meas tran s1 avg sine from=$&from to=$&early
  meas tran c2 avg cosine from=$&late to=$&to
  meas tran s2 avg sine from=$&late to=$&to
  let turn = ph((c2 - j(s2))/(c1 - j(s1)))
  let f = f + turn/(2*pi*(late - from))
  let f = f + (lowest - f)*(f lt lowest) + (highest - f)*(f gt highest)
end
let f0low = f
* 30 mV to 0.4 V differential from 6.8 to 20.8 us. The SIN damping factor is negative, so
* the tone grows.
let half = 15m
let decay = -ln(0.4/0.03)/14u
alter @vtonep[sin] = [ 0 $&half $&f0low 6.8u $&decay ]
let half = -half
alter @vtonen[sin] = [ 0 $&half $&f0low 6.8u $&decay ]
resume

* tone off at 20.8 us, and CODE to 127
alter @vtonep[sin] = [ 0 0 $&f0low 6.8u 0 ]
alter @vtonen[sin] = [ 0 0 $&f0low 6.8u 0 ]
alter vcode dc = 127
resume

* HIGHEST CODE
let from = 21.8u
let to = 23.8u
let lowest = 0.8e6
let highest = 3e6
let spacing = 0.1e6
let diff = v(outp) - v(outn)
meas tran level avg diff from=$&from to=$&to
let swing = diff - level
let best = 0
let f = lowest
let trial = lowest
while trial le highest
  let cosine = swing*cos(2*pi*trial*time)
  let sine = swing*sin(2*pi*trial*time)
  meas tran c1 avg cosine from=$&from to=$&to
  meas tran s1 avg sine from=$&from to=$&to
  if c1^2 + s1^2 gt best
    let best = c1^2 + s1^2
    let f = trial
  end
  let trial = trial + spacing
end
repeat 3
  let period = 1/f
  let cosine = swing*cos(2*pi*f*time)
  let sine = swing*sin(2*pi*f*time)
  let early = from + period
  let late = to - period
  meas tran c1 avg cosine from=$&from to=$&early
  meas tran s1 avg sine from=$&from to=$&early
  meas tran c2 avg cosine from=$&late to=$&to
  meas tran s2 avg sine from=$&late to=$&to
  let turn = ph((c2 - j(s2))/(c1 - j(s1)))
  let f = f + turn/(2*pi*(late - from))
  let f = f + (lowest - f)*(f lt lowest) + (highest - f)*(f gt highest)
end
let f0high = f
* 50 mV to 1 V differential from 23.8 to 30.8 us
let half = 25m
let decay = -ln(20)/7u
alter @vtonep[sin] = [ 0 $&half $&f0high 23.8u $&decay ]
let half = -half
alter @vtonen[sin] = [ 0 $&half $&f0high 23.8u $&decay ]
resume

let tone = f0low*(time lt 20.8u) + f0high*(time ge 20.8u)
wrdata compress.txt v(srcp) v(srcn) v(outp) v(outn) tone
rusage all
.endc
.end
