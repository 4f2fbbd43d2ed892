detector and pump, charge per comparison against offset and vctl, reset pulse, lead and near

.option method=trap
.param per=1.6667n t0=1n off=0 v0=0.6 trel=5n

vsup vdd 0 {vdd}
ven en 0 {vdd}

* pump bias and vmid from the bias block, whose current follows the corner's rppd
xbias vdd 0 en ib_rx ib_line ib_int ib ib_strobe vsw vmid vwin_low vwin_high bias
xlrx ib_rx ib_rx 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlline ib_line ib_line 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlint ib_int ib_int 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlstrobe ib_strobe ib_strobe 0 0 sg13_lv_nmos w=4u l=1u ng=2

* clocks through kit inverters, fb later than ref by off
vrefin refin 0 pulse({vdd} 0 {t0} 40p 40p {per/2-40p} {per})
vfbin fbin 0 pulse({vdd} 0 {t0+off*1e-12} 40p 40p {per/2-40p} {per})
xir ref refin vdd 0 sg13g2_inv_2
xif fb fbin vdd 0 sg13g2_inv_2

* reset released on a falling edge of ref
vrstin rstin 0 pwl(0 {vdd} {trel} {vdd} {trel+40p} 0)
xrst rst rstin vdd 0 sg13g2_buf_1
vlo lo 0 0
xpre preset lo vdd 0 sg13g2_buf_1

xp vdd 0 rst ref fb up upb dn dnb lead near pfd
xc vdd 0 up upb dn dnb ib preset vmid vctl charge_pump
vhold vctl 0 {v0}

* logic inputs as loads, the wire to them being in the cell's own estimate
xl ql 0 lead vdd vdd 0 sg13g2_dfrbpq_1
xn qn 0 near vdd vdd 0 sg13g2_dfrbpq_1

.control
set noaskquit
setplot const
let per = 1.6667e-9
let t0 = 1e-9
let cycles = 5
let trel = t0 + 2.5*per
let t1 = t0 + 4*per + 0.85e-9
let t2 = t1 + cycles*per
let tstop = t2 + 0.1e-9
* lead and near are read just before the next rising edge of ref, after the last comparison settles
let tread = t2 - 0.85e-9 - 20e-12
let tmax = per/50
alterparam per = $&per
alterparam t0 = $&t0
alterparam trel = $&trel
compose offsets values OFFSETS
let offsets = offsets - 1000
compose vctls values VCTLS
let vctls = vctls - 1000
let i = 0
let j = 0
let o = 0
let v = 0
while j < length(vctls) - 1
  let v = vctls[j]
  let i = 0
  while i < length(offsets) - 1
    let o = offsets[i]
    alterparam off = $&o
    alterparam v0 = $&v
    reset
    tran 1p $&tstop 0 $&tmax
    let vhalf = v(vdd)[0]/2
    meas tran qk integ i(vhold) from=$&t1 to=$&t2
    meas tran lk find v(lead) at=$&tread
    meas tran nk find v(near) at=$&tread
    let charge_fc = 1e15*qk/cycles
    let lead_level = lk gt vhalf
    let near_level = nk gt vhalf
    echo "charge vctl=$&v offset_ps=$&o charge_fc=$&charge_fc lead=$&lead_level near=$&near_level"
    if o = 0
      if abs(v - 0.6) < 0.001
        meas tran up_s trig v(upb) val=$&vhalf fall=3 targ v(upb) val=$&vhalf rise=3
        meas tran dn_s trig v(dn) val=$&vhalf rise=3 targ v(dn) val=$&vhalf fall=3
        let up_pulse_ps = 1e12*up_s
        let dn_pulse_ps = 1e12*dn_s
        echo "pulses up_ps=$&up_pulse_ps down_ps=$&dn_pulse_ps"
      end
    end
    let i = i + 1
  end
  let j = j + 1
end
.endc
