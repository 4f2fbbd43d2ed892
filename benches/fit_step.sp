line delay at one band, vctl and input period, at three time steps

* The dline decks take each point at a maximum step of T/50. This deck repeats one of their
* points at its own lock period with T/50, T/100 and T/200, so that the change on halving the
* step is known. vswing drives the line's swing reference only where fit_report.py has moved
* the line's vsw port onto vsw_line, and otherwise holds a node of its own.
vswing vsw_line 0 {vdd-swing_drop}
.csparam check_band={check_band}
.csparam check_vctl={check_vctl}
.csparam check_period={check_period}

.control
set noaskquit
save all
let period = check_period
let bit2 = floor(check_band/4)
let bit1 = floor(check_band/2) - 2*bit2
let bit0 = check_band - 2*floor(check_band/2)
let high = period/2 - 100p
let settle = 2.5*period
let stop = 4.5*period
let step = 0
let delay_ps = 0
alter vcode2 dc = bit2
alter vcode1 dc = bit1
alter vcode0 dc = bit0
alter vcontrol dc = check_vctl
alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]

foreach divisor 50 100 200
  let step = period/$divisor
  tran $&step $&stop 0 $&step
  let dlin = v(linp)-v(linn)
  let d1 = v(s1p)-v(s1n)
  let d2 = v(s2p)-v(s2n)
  let d3 = v(s3p)-v(s3n)
  let d4 = v(s4p)-v(s4n)
  let tlr = -1
  let t1r = -1
  let t2r = -1
  let t3r = -1
  let t4r = -1
  let tlf = -1
  let t1f = -1
  let t2f = -1
  let t3f = -1
  let t4f = -1
  meas tran tlr when dlin=0 rise=1 td=$&settle
  if tlr > 0
    meas tran t1r when d1=0 rise=1 td=$&tlr
  end
  if t1r > 0
    meas tran t2r when d2=0 rise=1 td=$&t1r
  end
  if t2r > 0
    meas tran t3r when d3=0 rise=1 td=$&t2r
  end
  if t3r > 0
    meas tran t4r when d4=0 rise=1 td=$&t3r
  end
  meas tran tlf when dlin=0 fall=1 td=$&settle
  if tlf > 0
    meas tran t1f when d1=0 fall=1 td=$&tlf
  end
  if t1f > 0
    meas tran t2f when d2=0 fall=1 td=$&t1f
  end
  if t2f > 0
    meas tran t3f when d3=0 fall=1 td=$&t2f
  end
  if t3f > 0
    meas tran t4f when d4=0 fall=1 td=$&t3f
  end
  if t4r > 0 & t4f > 0
    let delay_ps = nint(1e14*((t4r-tlr)+(t4f-tlf))/2)/100
    echo "step divisor=$divisor delay_ps=$&delay_ps"
  else
    echo "step divisor=$divisor delay_ps=fail"
  end
  destroy all
end
.endc
.end
