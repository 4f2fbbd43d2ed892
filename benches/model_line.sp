line delay at chosen bands and vctl, each at its own lock rate, and the converter paths

.control
set noaskquit
save all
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
let ref_path_ps = 0
let fb_path_ps = 0

* The delay depends on the input rate, so a point is repeated at the rate 1/(2 D) that it finds
* until the two agree within 1.5 %, three runs at most.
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
  let tries = 0
  let accepted = 0
  while accepted < 1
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
    let tries = tries + 1
    if t4r > 0 & t4f > 0
      let delay = ((t4r-tlr)+(t4f-tlf))/2
      let lock = 2*delay
      if abs(lock/period - 1) < 0.015 | tries > 2
        let accepted = 1
        let delay_ps = 1e12*delay
        let itail = i(vtail_sense)
        meas tran tail_average avg itail from=$&settle to=$&stop
        let current_ua = 1e6*tail_average
        echo "line band=$&band vctl=$&vc delay_ps=$&delay_ps current_ua=$&current_ua"
        if band = 4
          let half = v(vdd)[0]/2
          let tpr = -1
          let tfr = -1
          meas tran tpr when v(pd_ref)=$&half rise=1 td=$&tlr
          meas tran tfr when v(pd_fb)=$&half rise=1 td=$&t4f
          if tpr > 0 & tfr > 0
            let ref_path_ps = 1e12*(tpr - tlr)
            let fb_path_ps = 1e12*(tfr - t4f)
            echo "paths reference_ps=$&ref_path_ps feedback_ps=$&fb_path_ps"
          end
        end
      else
        let period = lock
      end
    else
      if tries > 2
        let accepted = 1
        echo "line band=$&band vctl=$&vc delay_ps=fail"
      else
        let period = 1.5*period
      end
    end
  end
  let index = index + 1
end
.endc
