pfd reset test, pulses held off while rst is high and first comparison after release

.include ../analog/pfd.spice
.include ../analog/charge_pump.spice

.option method=trap
.param per=1.6667n t0=1n off=0 trel=10n

vsup vdd 0 {vdd}
iib vdd ib 20u

* clocks run from the start, ref leads fb by off
vrefin refin 0 pulse({vdd} 0 {t0} 40p 40p {per/2-40p} {per})
vfbin fbin 0 pulse({vdd} 0 {t0+off*1e-12} 40p 40p {per/2-40p} {per})
xir ref refin vdd 0 sg13g2_inv_2
xif fb fbin vdd 0 sg13g2_inv_2

* rst falls on a falling edge of ref
vrstin rstin 0 pwl(0 {vdd} {trel} {vdd} {trel+40p} 0)
xrst rst rstin vdd 0 sg13g2_buf_1

xp vdd 0 rst ref fb up upb dn dnb lead near pfd
xc vdd 0 up upb dn dnb ib 0 0 vctl charge_pump
vhold vctl 0 0.6
xl ql 0 lead vdd vdd 0 sg13g2_dfrbpq_1
xn qn 0 near vdd vdd 0 sg13g2_dfrbpq_1

.control
set noaskquit
setplot const
let per = 1.6667e-9
let t0 = 1e-9
let trel = t0 + 5.5*per - 50e-12
let tstop = trel + 3*per
let tmax = per/50
let tlead = trel + 1.5*per
alterparam per = $&per
alterparam t0 = $&t0
alterparam trel = $&trel

foreach o 100 -100
  alterparam off = $o
  reset
  tran 1p $&tstop 0 $&tmax
  let vhalf = v(vdd)[0]/2
  meas tran up_max max v(up) from=$&t0 to=$&trel
  meas tran dn_max max v(dn) from=$&t0 to=$&trel
  meas tran up_first trig v(up) val=$&vhalf rise=1 targ v(up) val=$&vhalf fall=1
  meas tran dn_first trig v(dn) val=$&vhalf rise=1 targ v(dn) val=$&vhalf fall=1
  meas tran lead_v find v(lead) at=$&tlead
  let first_difference_ps = 1e12*(up_first - dn_first)
  let lead_after_first = lead_v gt vhalf
  echo offset_ps $o
  print up_max dn_max first_difference_ps lead_after_first
end
.endc

.end
