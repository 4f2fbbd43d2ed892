capacitance on vctl: loop capacitor, pump output, the line's fine control and the vctl monitor

* pump idle on the bias block, its outputs and the monitor on the line's vctl
xgup up low vdd 0 sg13g2_buf_1
xgupb upb high vdd 0 sg13g2_buf_1
xgdn dn low vdd 0 sg13g2_buf_1
xgdnb dnb high vdd 0 sg13g2_buf_1
xgpre preset low vdd 0 sg13g2_buf_1
xcp vdd 0 up upb dn dnb ib_cp preset vmid vctl charge_pump
xmon vdd 0 vctl vwin_low vwin_high vctl_low vctl_high vctl_monitor
cwire_vctl vctl 0 6f ; wire estimate
cwire_winlow vwin_low 0 20f ; wire estimate
cwire_winhigh vwin_high 0 20f ; wire estimate

.control
set noaskquit
let vc = 0.6
let capacitance_pf = 0
alter @vcontrol[acmag] = 1
foreach vc 0.4 0.6 0.8
  alter vcontrol dc = $vc
  ac lin 1 2meg 2meg
  let capacitance_pf = 1e12*abs(imag(i(vcontrol)))/(2*pi*2e6)
  echo "vctl_load vctl=$vc capacitance_pf=$&capacitance_pf"
end
.endc
