forwarded clock receiver at 300 and 600 MHz
.param vdd=1.2
.param period=3.333333n
.option method=trap

vbias vdd 0 {vdd}
vrx vdd_rx 0 {vdd}
ven en_in 0 {vdd}
xen en en_in vdd 0 sg13g2_buf_1
xbias vdd 0 en ib_rx ib_line ib_int ib_cp ib_strobe vsw vmid vwin_low vwin_high bias

* forwarded clock, 60 ps 20-80 % edges, 50 ohm per side behind the pad
vclkp srcp 0 pulse(0.75 1.05 {period/4} 100p 100p {period/2-100p} {period})
vclkn srcn 0 pulse(1.05 0.75 {period/4} 100p 100p {period/2-100p} {period})
rsrcp srcp inp 50
rsrcn srcn inn 50
cpadp inp 0 150f
cpadn inn 0 150f

xdut vdd_rx 0 inp inn outp outn ib_rx rx_cml

* selector input of the delay line
xselp seld_n outp sel_tail 0 sg13_lv_nmos w=16u l=0.26u ng=4
xseln seld_p outn sel_tail 0 sg13_lv_nmos w=16u l=0.26u ng=4
xselt sel_tail sel_bias 0 0 sg13_lv_nmos w=30u l=0.5u ng=15
xselm sel_bias sel_bias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
isel vdd sel_bias 10u
xselrp vdd seld_p 0 rppd w=2u l=20u
xselrn vdd seld_n 0 rppd w=2u l=20u

* c_ref converter input
xrefp refd_n outp ref_tail 0 sg13_lv_nmos w=4u l=0.13u ng=2
xrefn refd_p outn ref_tail 0 sg13_lv_nmos w=4u l=0.13u ng=2
xreft ref_tail ref_bias 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
xrefm ref_bias ref_bias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
iref vdd ref_bias 10u
xrefrp vdd refd_p 0 rppd w=2u l=40u
xrefrn vdd refd_n 0 rppd w=2u l=40u

cwoutp outp 0 10f ; wire estimate, 50 um route
cwoutn outn 0 10f ; wire estimate, 50 um route

.control
foreach rate 300 600
  let period = 1/($rate*1e6)
  alterparam period = $&period
  reset
  let step = period/200
  tran $&step 30n 0 $&step

  * clear the last rate's crossings so that a missing edge cannot reuse them
  unlet rise delay up_edge down_edge

  let din = v(inp)-v(inn)
  let dout = v(outp)-v(outn)
  meas tran high max dout from=20n to=30n
  meas tran low min dout from=20n to=30n
  meas tran top max v(outp) from=20n to=30n
  meas tran bottom min v(outp) from=20n to=30n
  let lower = low+0.2*(high-low)
  let upper = low+0.8*(high-low)
  meas tran rise trig dout val=$&lower rise=1 td=20n targ dout val=$&upper rise=1 td=20n
  meas tran delay trig din val=0 rise=1 td=20n targ dout val=0 rise=1 td=20n
  meas tran up_edge when dout=0 rise=1 td=20n
  meas tran down_edge when dout=0 fall=1 td=$&up_edge
  meas tran current avg i(vrx) from=20n to=30n
  let swing_v_$rate = top-bottom
  let high_v_$rate = top
  let rise_ps_$rate = rise*1e12
  let delay_ps_$rate = delay*1e12
  let duty_error_ps_$rate = abs(down_edge-up_edge-period/2)*1e12
  let supply_ua_$rate = -current*1e6
  let power_uw_$rate = -current*v(vdd_rx)[0]*1e6
  print swing_v_$rate high_v_$rate rise_ps_$rate delay_ps_$rate duty_error_ps_$rate supply_ua_$rate power_uw_$rate
end
.endc
.end
