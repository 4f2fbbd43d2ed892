delay line over bands and fine control

.control
set noaskquit
save all @n.xline.xtail1.nsg13_lv_nmos[ids] @n.xline.xtail1b0.nsg13_lv_nmos[ids] @n.xline.xtail1b1.nsg13_lv_nmos[ids]

* loop variables live in the constants plot, so they are made before the first run
let period = 4n
let band_start = 4n
let previous = 0
let band = 0
let vc = 0.3
let tries = 0
let accepted = 0
let lock = 0
let delay = 0
let delay_ps = 0
let stage1_ps = 0
let input_mhz = 0
let high = 0
let settle = 0
let stop = 0
let step = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let swing_drop = 0.3
let swing_level = 0

* The stage swing, and with it the delay, depends on the input rate, so every point is
* repeated at the rate 1/(2 D) it finds until the two agree within 1 %, at most four runs.
* A run that loses an edge is repeated at a 1.5 times longer period, because a line much
* slower than its input loses its swing and gives no crossing.
while band < 8
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vcode2 dc = bit2
  alter vcode1 dc = bit1
  alter vcode0 dc = bit0
  let period = band_start
  let previous = 0
  let vc = 0.3
  while vc < 0.95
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
        if abs(lock/period - 1) < 0.01 | tries > 3
          let accepted = 1
          let delay_ps = nint(1e13*delay)/10
          let stage1_ps = nint(1e13*((t1r-tlr)+(t1f-tlf))/2)/10
          let input_mhz = nint(1e-5/period)/10
          echo "point band=$&band vctl=$&vc delay_ps=$&delay_ps"
          let itail = @n.xline.xtail1.nsg13_lv_nmos[ids] + @n.xline.xtail1b0.nsg13_lv_nmos[ids] + @n.xline.xtail1b1.nsg13_lv_nmos[ids]
          meas tran tail_average avg itail from=$&settle to=$&stop
          let current_ua = nint(1e7*tail_average)/10
          echo "tail band=$&band vctl=$&vc current_ua=$&current_ua"
          echo "stage1 band=$&band vctl=$&vc delay_ps=$&stage1_ps input_mhz=$&input_mhz runs=$&tries"
          if previous > 0
            let period = 2*lock - previous
          else
            let period = lock
            let band_start = 0.88*lock
          end
          let previous = lock
        else
          let period = lock
        end
      else
        if tries > 3
          let accepted = 1
          echo "point band=$&band vctl=$&vc delay_ps=fail"
        else
          let period = 1.5*period
        end
      end
    end
    let vc = vc + 0.3
  end
  let band = band + 1
end

.endc
.end
