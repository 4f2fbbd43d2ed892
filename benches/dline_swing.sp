stage delay against swing, at vmid in one band of each load half

* The swing reference is forced here, because the bias block holds it at vdd/3. This deck
* characterises the stage for the fit and stands in for no bench of the loop. dline.py sets
* the bands and the start periods, and every point runs at its own lock rate as in the sweep.
* The lock period grows by about 70 % of itself per volt of swing, which predicts the first
* point of a band, and the last two points predict each further one.
vswing vsw_line 0 {vdd-swing_drop}
.param swing_drop=0.4
.csparam vmid_level={vdd/2}
.csparam nominal_swing={vdd/3}
.csparam lower_band={lower_band}
.csparam upper_band={upper_band}
.csparam lower_period={lower_period}
.csparam upper_period={upper_period}

.control
set noaskquit
save all
compose drops values 0.3 0.35 0.45 0.5
let which = 0
let index = 0
let band = 0
let drop = 0
let period = 2n
let previous = 0
let tries = 0
let accepted = 0
let delay = 0
let lock = 0
let high = 0
let settle = 0
let stop = 0
let step = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let delay_ps = 0
let current_ua = 0
let swing_v = 0
let slope = 0
let previous_drop = 0

* reset after alterparam rebuilds the circuit and drops earlier alters, so they follow it
while which < 2
  if which = 0
    let band = lower_band
    let period = lower_period
  else
    let band = upper_band
    let period = upper_period
  end
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  let slope = 0.7
  let period = period*(1 + slope*(drops[0] - nominal_swing))
  let previous = 0
  let index = 0
  while index < length(drops)
    let drop = drops[index]
    alterparam swing_drop = $&drop
    reset
    save all
    alter vcode2 dc = bit2
    alter vcode1 dc = bit1
    alter vcode0 dc = bit0
    alter vcontrol dc = vmid_level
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
          let itail = i(vtail_sense)
          meas tran tail_average avg itail from=$&settle to=$&stop
          let current_ua = nint(1e7*tail_average)/10
          let replica_swing = v(vdd) - v(xline.replica)
          meas tran swing_average avg replica_swing from=$&settle to=$&stop
          let swing_v = nint(1e4*swing_average)/1e4
          echo "swing band=$&band vsw_drop=$&drop delay_ps=$&delay_ps current_ua=$&current_ua swing_v=$&swing_v runs=$&tries"
          if previous > 0
            let slope = (lock/previous - 1)/(drop - previous_drop)
          end
          if index < length(drops) - 1
            let period = lock*(1 + slope*(drops[index + 1] - drop))
          end
          let previous = lock
          let previous_drop = drop
        else
          let period = period + (lock - period)/0.68
        end
      end
      if accepted < 1 & (t4r < 0 | t4f < 0 | tries > 5)
        let accepted = 1
        echo "swing band=$&band vsw_drop=$&drop delay_ps=fail"
      end
    end
    let index = index + 1
  end
  let which = which + 1
end
.endc
.end
