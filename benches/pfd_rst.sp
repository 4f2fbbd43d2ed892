pfd reset, cleared at once by rst and released on a falling edge of ref at eight phases of the cycle

.include ../analog/pfd.spice
.include ../analog/charge_pump.spice

.option method=trap
.param per=1.6667n t0=1n off=0 tset=4n trel=10n

vsup vdd 0 {vdd}
iib vdd ib 20u

* clocks run from the start, ref leads fb by off
vrefin refin 0 pulse({vdd} 0 {t0} 40p 40p {per/2-40p} {per})
vfbin fbin 0 pulse({vdd} 0 {t0+off*1e-12} 40p 40p {per/2-40p} {per})
xir ref refin vdd 0 sg13g2_inv_2
xif fb fbin vdd 0 sg13g2_inv_2

* rst from the logic through a kit buffer, asserted while one output is set
vrstin rstin 0 pwl(0 0 {tset} 0 {tset+40p} {vdd} {trel} {vdd} {trel+40p} 0)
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
let tset = 0
let trel = 0
let tstop = 0
let err = 0
alterparam per = $&per
alterparam t0 = $&t0

* ref leads (up set when rst rises) and fb leads (dn set), by an eighth and three sixteenths of a period
set wrong = ( )
set delays = ( )
set clears = ( )
set held = ( )
echo offset_ps phase first_dn_minus_up_ps release_after_ref_fall_ps clear_ps wrong_pair
foreach o 208 312 -208 -312
  foreach k 0 1 2 3 4 5 6 7
    setplot const
    let err = $o*1e-12
    let tset = t0 + 3*per + err/2
    let trel = t0 + 5*per + $k*per/8
    let tstop = trel + 3*per
    alterparam off = $o
    alterparam tset = $&tset
    alterparam trel = $&trel
    reset
    tran 1p $&tstop 0 $&tmax
    let half = v(vdd)[0]/2
    meas tran rst_up when v(rst)=$&half rise=1
    meas tran rst_down when v(rst)=$&half fall=1
    if $o > 0
      meas tran cleared when v(up)=$&half fall=1 td=$&tset
    else
      meas tran cleared when v(dn)=$&half fall=1 td=$&tset
    end
    meas tran released when v(xp.tq)=$&half rise=1 td=$&rst_down
    let settled = cleared + 50e-12
    meas tran ref_fall when v(ref)=$&half fall=last from=$&tset to=$&released
    meas tran up_held max v(up) from=$&settled to=$&released
    meas tran dn_held max v(dn) from=$&settled to=$&released
    meas tran up_first when v(up)=$&half rise=1 td=$&released
    meas tran dn_first when v(dn)=$&half rise=1 td=$&released
    let pair_ps = 1e12*(dn_first - up_first)
    let flag = abs(pair_ps - $o) gt 100
    let delay_ps = 1e12*(released - ref_fall)
    let clear_ps = 1e12*(cleared - rst_up)
    let held_mv = 1e3*(up_held + dn_held + abs(up_held - dn_held))/2
    echo $o $k $&pair_ps $&delay_ps $&clear_ps $&flag
    set wrong = ( $wrong $&flag )
    set delays = ( $delays $&delay_ps )
    set clears = ( $clears $&clear_ps )
    set held = ( $held $&held_mv )
  end
end

setplot const
compose flags values $wrong
compose release values $delays
compose clear values $clears
compose held_levels values $held
let wrong_first_pairs = mean(flags)*length(flags)
let release_delay_min_ps = vecmin(release)
let release_delay_max_ps = vecmax(release)
let clear_delay_max_ps = vecmax(clear)
let held_output_max_mv = vecmax(held_levels)
print wrong_first_pairs release_delay_min_ps release_delay_max_ps clear_delay_max_ps held_output_max_mv
.endc

.end
