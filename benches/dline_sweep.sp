delay line over bands and fine control

* seven vctl points across the monitor window vdd/3 to 2 vdd/3, for bands first_band to last_band,
* which dline.py sets with start_period, the input period of the first point
.csparam window_low={vdd/3}
.csparam window_high={2*vdd/3}
.csparam first_band={first_band}
.csparam last_band={last_band}
.csparam start_period={start_period}

.control
set noaskquit
save all

* loop variables live in the constants plot, so they are made before the first run
let band = first_band
let band_start = start_period
let period = start_period
let index = 0
let vc = 0
let tries = 0
let accepted = 0
let lock = 0
let previous = 0
let delay = 0
let delay_ps = 0
let current_ua = 0
let swing_v = 0
let high = 0
let settle = 0
let stop = 0
let step = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let next_band = 0
let fingers = 0
let next_fingers = 0

* The stage swing, and with it the delay, depends on the input rate, so a point is repeated
* until the rate agrees with 1/(2 D) within 1 %. Near lock the delay moves by about 0.16 of a
* period change, so each repeat takes a Newton step on 2 D - T rather than T = 2 D.
* A lost edge or six runs without agreement end the point as failed.
while band < last_band + 1
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vcode2 dc = bit2
  alter vcode1 dc = bit1
  alter vcode0 dc = bit0
  let period = band_start
  let previous = 0
  let index = 0
  while index < 7
    let vc = window_low + index*(window_high - window_low)/6
    alter vcontrol dc = vc
    let tries = 0
    let accepted = 0
    while accepted < 1
      let high = period/2 - 100p
      alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
      alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]
      let settle = 2.5*period
      let stop = 4.5*period
      let step = period/50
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
      let tries = tries + 1
      if t4r > 0 & t4f > 0
        let delay = ((t4r-tlr)+(t4f-tlf))/2
        let lock = 2*delay
        if abs(lock/period - 1) < 0.01
          let accepted = 1
          let delay_ps = nint(1e13*delay)/10
          echo "point band=$&band vctl=$&vc delay_ps=$&delay_ps"
          let itail = i(vtail_sense)
          meas tran tail_average avg itail from=$&settle to=$&stop
          let current_ua = nint(1e7*tail_average)/10
          let replica_swing = v(vdd) - v(xline.replica)
          meas tran swing_average avg replica_swing from=$&settle to=$&stop
          let swing_v = nint(1e4*swing_average)/1e4
          echo "tail band=$&band vctl=$&vc current_ua=$&current_ua swing_v=$&swing_v runs=$&tries"

          * next point from the trend of the last two, the next band from this band's first
          * and the ratio of tail fingers, which the delay follows to about the power 0.65
          if previous > 0
            let period = lock*lock/previous
          else
            let period = 0.92*lock
            let next_band = band + 1
            let fingers = 9 + 3*bit0 + 6*bit1
            let next_fingers = 9 + 3*(next_band - 2*floor(next_band/2)) + 6*(floor(next_band/2) - 2*floor(next_band/4))
            let band_start = lock*(fingers/next_fingers)^0.65
          end
          let previous = lock
        else
          let period = period + (lock - period)/0.68
        end
      end
      if accepted < 1 & (t4r < 0 | t4f < 0 | tries > 5)
        let accepted = 1
        echo "point band=$&band vctl=$&vc delay_ps=fail"
      end
    end
    let index = index + 1
  end
  let band = band + 1
end

.endc
.end
