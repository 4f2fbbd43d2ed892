delay line closed into a ring, band 4 at vctl = vmid

.csparam vmid_level={vdd/2}

.control
set noaskquit
let period = 2.2222n
let tries = 0
let accepted = 0
let delay = 0
let lock = 0
let high = 0
let settle = 0
let stop = 0
let step = 0
alter vcontrol dc = vmid_level

* line delay at its own lock rate, as in the sweep, before the switch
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
    else
      let period = period + (lock - period)/0.68
    end
  end
  if accepted < 1 & (t4r < 0 | t4f < 0 | tries > 5)
    let accepted = 1
    let delay = 0
  end
end

* ring period over ten cycles from 30 ns, after the switch at 10 ns
alter @vcode_ring[pwl] = [ 0 0 10n 0 10.1n 1 ]
tran 40p 80n 0 40p
let d4 = v(s4p)-v(s4n)
let first = -1
let last = -1
meas tran first when d4=0 rise=1 td=30n
meas tran last when d4=0 rise=11 td=30n

if delay > 0 & first > 0 & last > first
  let lock_mhz = nint(1e-5/(2*delay))/10
  let ring_mhz = nint(1e-5*10/(last-first))/10
  echo "ring lock_mhz=$&lock_mhz ring_mhz=$&ring_mhz"
else
  echo "ring failed"
end
.endc
.end
