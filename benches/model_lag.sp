stage-4 delay of the line at every cycle before and after a small step of vctl

.control
set noaskquit
let period = 1e-9*LINE_PERIOD
let vc = LINE_VCTL
let dv = 1e-3*VCTL_STEP
let before = BEFORE_CYCLES
let cycles = BEFORE_CYCLES + AFTER_CYCLES
let high = period/2 - 100p
let step = period/STEPS_A_CYCLE
alter vcode2 dc = LINE_BIT2
alter vcode1 dc = LINE_BIT1
alter vcode0 dc = LINE_BIT0
alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]

* vctl step, a quarter period after an input edge
let tstep = (before + 0.25)*period
let tramp = tstep + 20p
let vnew = vc + dv
alter @vcontrol[pwl] = [ 0 $&vc $&tstep $&vc $&tramp $&vnew ]
let tstop = (cycles + 0.75)*period
tran $&step $&tstop 0 $&step
rusage all

let step_ns = 1e9*tstep
let step_mv = 1e3*dv
let period_ps = 1e12*period
echo "lag_step time_ns=$&step_ns step_mv=$&step_mv period_ps=$&period_ps"

* stage-4 delay of every cycle, rising and falling averaged
let dlin = v(linp)-v(linn)
let d4 = v(s4p)-v(s4n)
let index = 2
let from = 0
let tlr = 0
let t4r = 0
let tlf = 0
let t4f = 0
let time_ns = 0
let delay_ps = 0
while index < cycles
  let from = index*period
  let tlr = -1
  let t4r = -1
  let tlf = -1
  let t4f = -1
  meas tran tlr when dlin=0 rise=1 td=$&from
  meas tran t4r when d4=0 rise=1 td=$&tlr
  meas tran tlf when dlin=0 fall=1 td=$&tlr
  meas tran t4f when d4=0 fall=1 td=$&tlf
  if tlr > 0 & t4r > 0 & tlf > 0 & t4f > 0
    let time_ns = 1e9*tlr
    let delay_ps = 1e12*((t4r-tlr)+(t4f-tlf))/2
    echo "lag time_ns=$&time_ns delay_ps=$&delay_ps"
  else
    echo "lag time_ns=fail"
  end
  let index = index + 1
end
.endc
