stage delay against swing, band 4 at vctl 0.6 V and 450 MHz

* The swing reference is forced here, because the bias block holds it at vdd/3. This deck
* characterises the stage for the fit and stands in for no bench of the loop.
vswing vsw_line 0 {vdd-swing_drop}
.param swing_drop=0.4

.control
set noaskquit
save all @n.xline.xtail1.nsg13_lv_nmos[ids] @n.xline.xtail1b0.nsg13_lv_nmos[ids] @n.xline.xtail1b1.nsg13_lv_nmos[ids]
let period = 2.2222n
let high = period/2 - 100p
let settle = 6*period
let stop = 8*period
let step = period/50
let swing_drop = 0.3
let delay_ps = 0
let current_ua = 0
alter vcode2 dc = 1
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vcontrol dc = 0.6
alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]

while swing_drop < 0.52
  alterparam swing_drop = $&swing_drop
  reset
  save all @n.xline.xtail1.nsg13_lv_nmos[ids] @n.xline.xtail1b0.nsg13_lv_nmos[ids] @n.xline.xtail1b1.nsg13_lv_nmos[ids]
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
  if t4r > 0 & t4f > 0
    let delay_ps = nint(1e13*((t4r-tlr)+(t4f-tlf))/2)/10
    let itail = @n.xline.xtail1.nsg13_lv_nmos[ids] + @n.xline.xtail1b0.nsg13_lv_nmos[ids] + @n.xline.xtail1b1.nsg13_lv_nmos[ids]
    meas tran tail_average avg itail from=$&settle to=$&stop
    let current_ua = nint(1e7*tail_average)/10
    echo "swing vsw_drop=$&swing_drop delay_ps=$&delay_ps current_ua=$&current_ua"
  else
    echo "swing vsw_drop=$&swing_drop delay_ps=fail"
  end
  let swing_drop = swing_drop + 0.05
end
.endc
