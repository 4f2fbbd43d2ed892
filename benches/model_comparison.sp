detector and pump behind their converters, charge of one comparison against the detector error, many errors in one transient

.option method=trap
.param per=PERIOD_NSn t0=1n v0=HOLD_V

vsup vdd 0 {vdd}
ven en 0 {vdd}

* pump bias and vmid from the bias block, whose current follows the corner's rppd
xbias vdd 0 en ib_rx ib_line ib_int ib ib_strobe vsw vmid vwin_low vwin_high bias
xlrx ib_rx ib_rx 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlline ib_line ib_line 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlint ib_int ib_int 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlstrobe ib_strobe ib_strobe 0 0 sg13_lv_nmos w=4u l=1u ng=2

* ref and fb through the detector's own converters, driven by the line's waveforms at lock, because
* in the loop the converters give the detector edges of 460 to 480 ps from 10 to 90 % at slow and
* 300 MHz against 80 ps from kit inverters, which moved the charge at 30 ps of error by 8 %: ref from
* linp and linn as recorded, fb from s4n and s4p shifted to each error of the list in turn
vlinp linp 0 LINP_WAVE
vlinn linn 0 LINN_WAVE
vs4p s4p 0 S4P_WAVE
vs4n s4n 0 S4N_WAVE
xcref vdd 0 linp linn ref refb cml2cmos
xcfb vdd 0 s4n s4p fb fbb cml2cmos
cwref ref 0 4f ; wire estimate, as at the top level
cwfb fb 0 4f ; wire estimate, as at the top level

* reset released a quarter period ahead of a falling edge of ref, clear of every source edge
vrstin rstin 0 pwl(0 {vdd} {t0+1.25*per} {vdd} {t0+1.25*per+40p} 0)
xrst rst rstin vdd 0 sg13g2_buf_1
vlo lo 0 0
xpre preset lo vdd 0 sg13g2_buf_1

xp vdd 0 rst ref fb up upb dn dnb lead near pfd
xc vdd 0 up upb dn dnb ib preset vmid vctl charge_pump
vhold vctl 0 {v0}

* logic inputs as loads
xl ql 0 lead vdd vdd 0 sg13g2_dfrbpq_1
xn qn 0 near vdd vdd 0 sg13g2_dfrbpq_1

.control
set noaskquit
compose errors values ERRORS
let errors = errors - 1000
compose cycles values CYCLES
let cycles = cycles - 1000
let per = PERIOD_NS*1e-9
let t0 = 1e-9
let count = length(errors) - 1
* The maximum step is 6.67 ps (one 250th of the 600 MHz period) at both rates. At typical and vctl
* 0.6 V, halving it moved no charge by more than 0.09 fC at 600 MHz, and at 300 MHz by at most
* 0.103 fC, at zero error, about 0.6 ps of pump time (development runs of this deck on a 2.5 ps grid).
let tmax = MAX_STEP_PS*1e-12
let tstop = t0 + (cycles[count - 1] + 0.5)*per + 10e-12
tran 1p $&tstop 0 $&tmax
let vhalf = v(vdd)[0]/2
let rate_mhz = 1e-6/per
let vh = HOLD_V
let index = 0
let tk = 0
let from = 0
let to = 0
let e = 0
let charge_fc = 0
let detector_ps = 0
while index < count
  let e = errors[index]
  let tk = t0 + cycles[index]*per
  let from = tk - per/2
  let to = tk + per/2
  meas tran qk integ i(vhold) from=$&from to=$&to
  meas tran tr when v(ref)=$&vhalf rise=1 td=$&from
  meas tran tf when v(fb)=$&vhalf rise=1 td=$&from
  let charge_fc = 1e15*qk
  let detector_ps = 1e12*(tf - tr)
  echo "comparison rate_mhz=$&rate_mhz vctl=$&vh offset_ps=$&e detector_ps=$&detector_ps charge_fc=$&charge_fc"
  let index = index + 1
end
.endc
