line delay at fixed bands and vctl over a range of input rates, the line's memory of the last edge

.control
set noaskquit
compose point_band values POINT_BANDS
let point_band = point_band - 1000
compose point_vctl values POINT_VCTLS
let point_vctl = point_vctl - 1000
compose point_period values POINT_PERIODS
let point_period = point_period - 1000
let index = 0
let band = 0
let vc = 0
let period = 2n
let high = 0
let settle = 0
let stop = 0
let step = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let period_ps = 0
let delay_ps = 0
while index < length(point_band) - 1
  let band = nint(point_band[index])
  let vc = point_vctl[index]
  let period = 1e-9*point_period[index]
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vcode2 dc = bit2
  alter vcode1 dc = bit1
  alter vcode0 dc = bit0
  alter vcontrol dc = vc
  let high = period/2 - 100p
  alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
  alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]
  let settle = 6*period
  let stop = 8*period
  let step = period/50
  tran $&step $&stop 0 $&step
  let dlin = v(linp)-v(linn)
  let d4 = v(s4p)-v(s4n)
  let tlr = -1
  let t4r = -1
  let tlf = -1
  let t4f = -1
  meas tran tlr when dlin=0 rise=1 td=$&settle
  if tlr > 0
    meas tran t4r when d4=0 rise=1 td=$&tlr
  end
  meas tran tlf when dlin=0 fall=1 td=$&settle
  if tlf > 0
    meas tran t4f when d4=0 fall=1 td=$&tlf
  end
  let period_ps = 1e12*period
  if t4r > 0 & t4f > 0
    let delay_ps = 1e12*((t4r-tlr)+(t4f-tlf))/2
    echo "rate band=$&band vctl=$&vc period_ps=$&period_ps delay_ps=$&delay_ps"
  else
    echo "rate band=$&band vctl=$&vc period_ps=$&period_ps delay_ps=fail"
  end
  let index = index + 1
end
.endc
