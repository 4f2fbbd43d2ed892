line at one band, vctl and period, with the detector's converters on it, for the edges that the charge decks replay

.control
set noaskquit
save all
alter vcode2 dc = LINE_BIT2
alter vcode1 dc = LINE_BIT1
alter vcode0 dc = LINE_BIT0
alter vcontrol dc = LINE_VCTL
let period = LINE_PERIOD_NS*1e-9
let high = period/2 - 100p
alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]
let settle = (EDGE_CYCLES - 3)*period
let stop = EDGE_CYCLES*period
let step = period/EDGE_STEPS
tran $&step $&stop 0 $&step
wrdata EDGE_FILE v(linp) v(linn) v(s4p) v(s4n) v(pd_ref) v(pd_fb)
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
if t4r > 0 & t4f > 0
  let delay_ps = 1e12*((t4r-tlr)+(t4f-tlf))/2
  echo "edges delay_ps=$&delay_ps"
else
  echo "edges delay_ps=fail"
end
.endc
