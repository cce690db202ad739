tbpf common-mode feedback loop gain
.param incm=0.45 code_on=0

* SUPPLY, BIAS AND INPUT
Vdd vdd 0 dc {vdd}
Ibias vdd ibias dc 5u
Ven en 0 dc {vdd}
Vtest test 0 dc 0
Vincm incm 0 dc {incm}
Rinp incm inp 500
Rinn incm inn 500

* G_M CODE AND STEERING
* Both steering gates are held high, so each tail splits evenly between the tank nodes as it
* does on average at 50 % duty. With xor high and xorb low the open gyrator loop would push
* 2.5 tails into one node and rail the tank.
Vcode code 0 dc {code_on*vdd}
Vsteer steer 0 dc {vdd}

* CIRCUIT
xbias ibias en vr vrt vbp ibn vdd 0 tbpf_bias
xtank inp inn tankp tankn cm 0 tbpf_tank
xcmfb cm vr ibn en tankp tankn ctl trim vdd 0 tbpf_cmfb
xgm steer steer steer steer steer steer steer steer steer steer
+ code code code code code code code en test ibias ibn tankp tankn vdd 0 tbpf_gm
Cloadp tankp 0 0.5p
Cloadn tankn 0 0.5p

* LOOP PROBE
* The loop is opened between the amplifier output (ctl) and the trim gates (trim).
Vprobe trim ctl dc 0 ac 0
Iprobe 0 trim dc 0 ac 0

.control
set num_threads=1
let pm = vector(4)
let ugf = vector(4)
let error = vector(4)
let case = 0
foreach code 0 1
  foreach level 0.45 0.75
    alterparam code_on = $code
    alterparam incm = $level
    reset
    op
    let error[case] = 1000*abs(v(cm) - v(vr))

    * voltage and current injection, combined as Tian's loop gain
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 40 1k 100meg
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 40 1k 100meg
    let tv = -{$voltage_run}.v(ctl) / {$voltage_run}.v(trim)
    let ti = i(vprobe) / (1 - i(vprobe))
    let loop = (tv*ti - 1) / (tv + ti + 2)
    let loopmag = mag(loop)
    let loopphase = 180/pi*cph(loop)
    meas ac crossing when loopmag = 1 fall = 1
    meas ac phase find loopphase at = crossing
    let pm[case] = 180 + phase
    let ugf[case] = crossing/1e6
    let case = case + 1
  end
end

let pm_code0_in045 = pm[0]
let pm_code0_in075 = pm[1]
let pm_code127_in045 = pm[2]
let pm_code127_in075 = pm[3]
let pm_deg = vecmin(pm)
let ugf_mhz = vecmin(ugf)
let static_error_mv = vecmax(error)
print pm_code0_in045 pm_code0_in075 pm_code127_in045 pm_code127_in075
print pm_deg
print ugf_mhz
print static_error_mv
.endc
.end
