delay line at the top of the vctl window: highest lock frequency over the bands
.include $ROOT/benches/dline_circuit.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* every band at vctl = 2 vdd/3, the top of the monitor window, with the lock rate found as in
* the dline sweep: a point repeats until the input period agrees with twice the line delay within 1 %
.csparam window_high={2*vdd/3}

.control
set noaskquit
let band = 0
let period = 3.6n
let tries = 0
let accepted = 0
let lock = 0
let delay = 0
let high = 0
let settle = 0
let stop = 0
let step = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let shortest = 1
let failed = 0
alter vcontrol dc = window_high

while band < 8
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vcode2 dc = bit2
  alter vcode1 dc = bit1
  alter vcode0 dc = bit0
  if band = 4
    let period = 1.9n
  end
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
      if abs(lock/period - 1) < 0.01
        let accepted = 1
        let lock_mhz = nint(1e-3/lock)/1000
        echo "band $&band lock_mhz $&lock_mhz runs $&tries"
        if lock < shortest
          let shortest = lock
        end
        let period = 0.8*lock
      else
        let period = period + (lock - period)/0.68
      end
    end
    if accepted < 1 & (t4r < 0 | t4f < 0 | tries > 9)
      let accepted = 1
      let failed = failed + 1
      echo "band $&band found no lock rate"
    end
  end
  let band = band + 1
end

* a band without a lock rate leaves the figure unprinted, which fails the row
if failed = 0
  let highest_mhz = 1e-6/shortest
  print highest_mhz
end
.endc
.end
