pfd and charge pump, detector-pump gain, offset and pump currents at 600 MHz

.include ../analog/pfd.spice
.include ../analog/charge_pump.spice

.option method=trap
.param per=1.6667n t0=1n off=0 v0=0.6 trel=5n tpre=1

* supplies, each block on its own source for power
vsup vdd 0 {vdd}
vpf vdd_pf 0 {vdd}
vcf vdd_cf 0 {vdd}
vph vdd_ph 0 {vdd}
vch vdd_ch 0 {vdd}
iibf vdd ib_f 20u
iibh vdd ib_h 20u

* vmid as the bias block makes it
xm1 vdd vmid 0 rppd w=0.5u l=190u
xm2 vmid 0 0 rppd w=0.5u l=190u
xm3 vmid 0 cap_cmim w=36u l=36u

* clocks, ref leads fb by off
vrefin refin 0 pulse({vdd} 0 {t0} 40p 40p {per/2-40p} {per})
vfbin fbin 0 pulse({vdd} 0 {t0+off*1e-12} 40p 40p {per/2-40p} {per})
xirf ref_f refin vdd 0 sg13g2_inv_2
xiff fb_f fbin vdd 0 sg13g2_inv_2
xirh ref_h refin vdd 0 sg13g2_inv_2
xifh fb_h fbin vdd 0 sg13g2_inv_2

* controls
vrstin rstin 0 pwl(0 {vdd} {trel} {vdd} {trel+40p} 0)
xrst rst rstin vdd 0 sg13g2_buf_1
vprein prein 0 pwl(0 0 {tpre} 0 {tpre+40p} {vdd})
xpre preset prein vdd 0 sg13g2_buf_1

* vctl_f held by the loop capacitor alone
xpf vdd_pf 0 rst ref_f fb_f up_f upb_f dn_f dnb_f lead_f near_f pfd
xcf vdd_cf 0 up_f upb_f dn_f dnb_f ib_f preset vmid vctl_f charge_pump
.ic v(vctl_f)={v0}

* vctl_h held by a source
xph vdd_ph 0 rst ref_h fb_h up_h upb_h dn_h dnb_h lead_h near_h pfd
xch vdd_ch 0 up_h upb_h dn_h dnb_h ib_h 0 vmid vctl_h charge_pump
vhold vctl_h 0 {v0}

* logic inputs as loads
xlf qlf 0 lead_f vdd vdd 0 sg13g2_dfrbpq_1
xnf qnf 0 near_f vdd vdd 0 sg13g2_dfrbpq_1
xlh qlh 0 lead_h vdd vdd 0 sg13g2_dfrbpq_1
xnh qnh 0 near_h vdd vdd 0 sg13g2_dfrbpq_1

.control
set noaskquit
setplot const
let per = 1.6667e-9
let t0 = 1e-9
let cycles = 4
let t1 = t0 + 5*per + 0.85e-9
let t2 = t1 + cycles*per
let tstop = t2 + 0.1e-9
* a step of per/50 scatters the charge per comparison by about 0.3 fC, a slope error near zero
let tmax = per/200
let trel = t0 + 2.5*per
alterparam per = $&per
alterparam t0 = $&t0
alterparam trel = $&trel

* offset sweep at 0.6 V, then the ends of the vctl range
echo offset_ps vctl_v charge_fc vctl_step_mv lead near
set q6 = ( )
set iu = ( )
set id = ( )
foreach v 0.6 0.3 0.9
  if $v = 0.6
    set offsets = ( -400 -100 -80 -60 -40 -20 0 20 40 60 80 100 400 )
  else
    set offsets = ( -400 400 )
  end
  foreach o $offsets
    alterparam off = $o
    alterparam v0 = $v
    reset
    tran 1p $&tstop 0 $&tmax
    let vhalf = v(vdd)[0]/2
    meas tran qk integ i(vhold) from=$&t1 to=$&t2
    meas tran va1 find v(vctl_f) at=$&t1
    meas tran va2 find v(vctl_f) at=$&t2
    meas tran lk find v(lead_h) at=$&t2
    meas tran nk find v(near_h) at=$&t2
    let qc = 1e15*qk/cycles
    let qpos = qc + 1000
    let dvc = 1e3*(va2 - va1)
    let lb = lk gt vhalf
    if $o = 400
      meas tran tedge when v(upb_h)=$&vhalf fall=5
      let tw1 = tedge + 200e-12
      let tw2 = tedge + 350e-12
      meas tran iwin avg i(vhold) from=$&tw1 to=$&tw2
    end
    if $o = -400
      meas tran tedge when v(dn_h)=$&vhalf rise=5
      let tw1 = tedge + 200e-12
      let tw2 = tedge + 350e-12
      meas tran iwin avg i(vhold) from=$&tw1 to=$&tw2
    end
    let nb = nk gt vhalf
    echo $o $v $&qc $&dvc $&lb $&nb
    if $v = 0.6
      set q6 = ( $q6 $&qpos )
      if $o = 0
        meas tran up_s trig v(upb_h) val=$&vhalf fall=3 targ v(upb_h) val=$&vhalf rise=3
        meas tran dn_s trig v(dn_h) val=$&vhalf rise=3 targ v(dn_h) val=$&vhalf fall=3
        meas tran ipf avg i(vph) from=$&t1 to=$&t2
        meas tran icp avg i(vch) from=$&t1 to=$&t2
        let up_pulse_ps = 1e12*up_s
        let dn_pulse_ps = 1e12*dn_s
        let pfd_power_uw = -1e6*ipf*v(vdd)[0]
        let cp_power_uw = -1e6*icp*v(vdd)[0]
        print up_pulse_ps dn_pulse_ps pfd_power_uw cp_power_uw
      end
      if $o = 20
        let lead_plus20 = lb
        let near_plus20 = nb
        print lead_plus20 near_plus20
      end
      if $o = -20
        let lead_minus20 = lb
        let near_minus20 = nb
        print lead_minus20 near_minus20
      end
      if $o = 400
        let lead_plus400 = lb
        let near_plus400 = nb
        print lead_plus400 near_plus400
      end
      if $o = -400
        let lead_minus400 = lb
        let near_minus400 = nb
        print lead_minus400 near_minus400
      end
    end
    if $o = 400
      let iup = 1e6*iwin
      set iu = ( $iu $&iup )
    end
    if $o = -400
      let idn = -1e6*iwin
      set id = ( $id $&idn )
    end
  end
end

* straight line through -100 to 100 ps at 0.6 V
* lists hold positive values only, because compose reads a minus sign between two values as a subtraction
compose qa values $q6
let qa = qa - 1000
let qs = qa[1,11]
compose xo values 0 20 40 60 80 100 120 140 160 180 200
let xo = xo - 100
let mx = mean(xo)
let my = mean(qs)
let slope = mean((xo - mx)*(qs - my))/mean((xo - mx)*(xo - mx))
let gain_ua = 1e3*slope
print gain_ua

* zero crossing of the charge, interpolated between neighbouring offsets
let static_offset_ps = 1000
let j = 0
while j < 10
  if qs[j] lt 0
    if qs[j+1] ge 0
      let static_offset_ps = xo[j] + 20*qs[j]/(qs[j] - qs[j+1])
    end
  end
  let j = j + 1
end
print static_offset_ps

* pump currents late in a 400 ps single pulse, vctl at 0.6, 0.3 and 0.9 V
compose iua values $iu
compose ida values $id
let iup_06_ua = iua[0]
let idn_06_ua = ida[0]
let iup_03_ua = iua[1]
let idn_03_ua = ida[1]
let iup_09_ua = iua[2]
let idn_09_ua = ida[2]
let mismatch_03_pct = 200*(iup_03_ua - idn_03_ua)/(iup_03_ua + idn_03_ua)
let mismatch_06_pct = 200*(iup_06_ua - idn_06_ua)/(iup_06_ua + idn_06_ua)
let mismatch_09_pct = 200*(iup_09_ua - idn_09_ua)/(iup_09_ua + idn_09_ua)
print iup_03_ua idn_03_ua mismatch_03_pct
print iup_06_ua idn_06_ua mismatch_06_pct
print iup_09_ua idn_09_ua mismatch_09_pct
.endc

.end
