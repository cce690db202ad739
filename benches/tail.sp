tbpf G_M tail current against CODE
* Block bench: the tank nodes are held at V_R, where the CMFB holds them, and every cell steers
* its tail out of tankp, so tankp takes 2.5 tails and tankn gives 2.5 tails. Their sum is the
* common-mode error. The unit is 3/2 of IBIAS/34 by design.

vdd vdd 0 dc {vdd}
ibias vdd ibias dc 5u
cibias ibias 0 1p
ribias ibias 0 100meg
ven en 0 dc {vdd}
vtest test 0 dc 0
vhigh high 0 dc {vdd}
vlow low 0 dc 0
etankp tankp 0 vr 0 1
etankn tankn 0 vr 0 1
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
vcode6 code6 0 dc 0

xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xgm high high high high high low low low low low code0 code1 code2 code3 code4 code5 code6
+ en test ibias ibn tankp tankn vdd 0 tbpf_gm

.control
let supply = @vdd[dc]
let unit_ideal = 1.5*5/34
let worst = 0
foreach code 0 1 2 4 8 15 16 32 64 127
  let bits = $code
  let level = (bits - 2*floor(bits/2))*supply
  alter vcode0 dc = $&level
  let level = (floor(bits/2) - 2*floor(bits/4))*supply
  alter vcode1 dc = $&level
  let level = (floor(bits/4) - 2*floor(bits/8))*supply
  alter vcode2 dc = $&level
  let level = (floor(bits/8) - 2*floor(bits/16))*supply
  alter vcode3 dc = $&level
  let level = (floor(bits/16) - 2*floor(bits/32))*supply
  alter vcode4 dc = $&level
  let level = (floor(bits/32) - 2*floor(bits/64))*supply
  alter vcode5 dc = $&level
  let level = floor(bits/64)*supply
  alter vcode6 dc = $&level
  op
  let tail = 1e6*(-i(etankp) + i(etankn))/5
  let unit = tail/(7 + bits)
  let error = 100*(unit/unit_ideal - 1)
  let cm = -1e6*(i(etankp) + i(etankn))
  echo code $code tail_ua $&tail unit_ua $&unit error_pct $&error cm_error_ua $&cm

  * the row takes the lowest, the highest and the code nearest 1 MHz
  if (bits = 0) | (bits = 15) | (bits = 127)
    let worst = worst + (abs(error) - worst)*(abs(error) gt worst)
  end
end

* headroom at CODE 127, the last point
let half_margin_mv = 1000*@n.xgm.xhalfp.nsg13_lv_pmos[vsat]
let tail_vds_mv = 1000*v(xgm.xcell0.common)
let unit_error_pct = worst
let unit_ua_top = unit
print unit_error_pct
print half_margin_mv
print tail_vds_mv
print unit_ua_top
.endc
.end
