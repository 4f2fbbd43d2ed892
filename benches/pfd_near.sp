pfd near window, phase errors of 20 and 60 ps of both signs and a sweep for the window edges at 600 MHz

.include ../analog/pfd.spice
.include ../analog/charge_pump.spice

.option method=trap
.param per=1.6667n t0=1n off=0

vsup vdd 0 {vdd}
iib vdd ib 20u

* clocks, ref leads fb by off
vrefin refin 0 pulse({vdd} 0 {t0} 40p 40p {per/2-40p} {per})
vfbin fbin 0 pulse({vdd} 0 {t0+off*1e-12} 40p 40p {per/2-40p} {per})
xir ref refin vdd 0 sg13g2_inv_2
xif fb fbin vdd 0 sg13g2_inv_2

* rst released after the first cycle
vrstin rstin 0 pwl(0 {vdd} 1.5n {vdd} 1.54n 0)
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
let tmax = per/50
let tstop = t0 + 6*per
let tlast = tstop - 20e-12
alterparam per = $&per
alterparam t0 = $&t0

* near after five comparisons, for offsets from -100 to 100 ps
* lists hold positive values only, because compose reads a minus sign between two values as a subtraction
set levels = ( )
echo offset_ps near
foreach o -100 -90 -80 -70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100
  alterparam off = $o
  reset
  tran 1p $&tstop 0 $&tmax
  let half = v(vdd)[0]/2
  meas tran near_end find v(near) at=$&tlast
  let accepted = near_end gt half
  echo $o $&accepted
  set levels = ( $levels $&accepted )
end

setplot const
compose accepted values $levels
compose offsets values 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200
let offsets = offsets - 100
let near_accept_20ps = accepted[8]*accepted[12]
let near_refuse_60ps = (1 - accepted[4])*(1 - accepted[16])

* window edges, the last accepted offset on each side of zero
let window_low_ps = 0
let window_high_ps = 0
let j = 10
while j > 0
  if accepted[j - 1] gt 0.5
    let window_low_ps = offsets[j - 1]
    let j = j - 1
  else
    let j = 0
  end
end
let j = 10
while j < 20
  if accepted[j + 1] gt 0.5
    let window_high_ps = offsets[j + 1]
    let j = j + 1
  else
    let j = 20
  end
end
let near_at_zero = accepted[10]
print near_at_zero near_accept_20ps near_refuse_60ps window_low_ps window_high_ps
.endc

.end
