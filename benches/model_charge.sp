detector and pump driven by the line through its own converters, charge per comparison against the stage-4 error

* detector and pump on the bias block, the pump output held at the table's vctl
xpfd vdd 0 rst pd_ref pd_fb up upb dn dnb lead near pfd
xcp vdd 0 up upb dn dnb ib_cp preset vmid vhold charge_pump
vhold vhold 0 0.6
cwire_up up 0 4f ; wire estimate
cwire_dn dn 0 4f ; wire estimate
cwire_upb upb 0 4f ; wire estimate
cwire_dnb dnb 0 4f ; wire estimate
vrstin rstin 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
xrst rst rstin vdd 0 sg13g2_buf_1
xpreset preset low vdd 0 sg13g2_buf_1

* logic inputs as loads
xql ql 0 lead vdd vdd 0 sg13g2_dfrbpq_1
xqn qn 0 near vdd vdd 0 sg13g2_dfrbpq_1

.control
set noaskquit
compose point_period values POINT_PERIODS
let point_period = point_period - 1000
compose point_hold values POINT_HOLDS
let point_hold = point_hold - 1000
let index = 0
let period = 2n
let vh = 0.6
let high = 0
let trel = 0
let t1 = 0
let t2 = 0
let tstop = 0
let step = 0
let cycles = 3
let vhalf = 0.6
let vd = @vsupply[dc]
let charge_fc = 0
let error_ps = 0
let detector_ps = 0
let lead_level = 0
let near_level = 0
let period_ps = 0
alter vcode2 dc = LINE_BIT2
alter vcode1 dc = LINE_BIT1
alter vcode0 dc = LINE_BIT0
alter vcontrol dc = LINE_VCTL
while index < length(point_period) - 1
  let period = 1e-9*point_period[index]
  let vh = point_hold[index]
  alter vhold dc = vh
  let high = period/2 - 100p
  alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
  alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]
  * the detector is released in the low half of the reference at the line input
  let trel = 3.75*period
  let trel2 = trel + 40p
  alter @vrstin[pwl] = [ 0 $&vd $&trel $&vd $&trel2 0 ]
  let t1 = 5*period
  let t2 = t1 + cycles*period
  let tstop = t2 + period/4
  let step = period/50
  tran $&step $&tstop 0 $&step
  let vhalf = v(vdd)[0]/2
  let dlin = v(linp)-v(linn)
  let d4 = v(s4p)-v(s4n)
  meas tran qk integ i(vhold) from=$&t1 to=$&t2
  let tl = -1
  let t4 = -1
  let tr = -1
  let tf = -1
  meas tran tl when dlin=0 fall=1 td=$&t1
  if tl > 0
    meas tran t4 when d4=0 fall=1 td=$&tl
    meas tran tr when v(pd_ref)=$&vhalf rise=1 td=$&tl
  end
  if t4 > 0
    meas tran tf when v(pd_fb)=$&vhalf rise=1 td=$&t4
  end
  let tread = t2 - period/8
  let period_ps = 1e12*period
  meas tran lk find v(lead) at=$&tread
  meas tran nk find v(near) at=$&tread
  let charge_fc = 1e15*qk/cycles
  let lead_level = lk gt vhalf
  let near_level = nk gt vhalf
  if t4 > 0 & tr > 0 & tf > 0
    let error_ps = 1e12*(t4 - tl - period/2)
    let detector_ps = 1e12*(tf - tr)
    echo "charge vctl=$&vh period_ps=$&period_ps error_ps=$&error_ps detector_ps=$&detector_ps charge_fc=$&charge_fc lead=$&lead_level near=$&near_level"
  else
    echo "charge vctl=$&vh period_ps=$&period_ps error_ps=fail"
  end
  let index = index + 1
end
.endc
