charge pump static up and down currents and mismatch over vctl

.include ../analog/charge_pump.spice

.param su=1 sd=0 vc=0.6

vsup vdd 0 {vdd}
iib vdd ib 20u

* steering inputs through kit buffers
vupin upin 0 {su*vdd}
vupbin upbin 0 {(1-su)*vdd}
vdnin dnin 0 {sd*vdd}
vdnbin dnbin 0 {(1-sd)*vdd}
xbu up upin vdd 0 sg13g2_buf_1
xbub upb upbin vdd 0 sg13g2_buf_1
xbd dn dnin vdd 0 sg13g2_buf_1
xbdb dnb dnbin vdd 0 sg13g2_buf_1

xc vdd 0 up upb dn dnb ib 0 0 vctl charge_pump
vhold vctl 0 {vc}

.control
set noaskquit
foreach v 0.3 0.6 0.9
  alterparam vc = $v
  alterparam su = 1
  alterparam sd = 0
  reset
  op
  let iup = 1e6*i(vhold)
  set iupv = "$&iup"
  alterparam su = 0
  alterparam sd = 1
  reset
  op
  let idn = -1e6*i(vhold)
  set idnv = "$&idn"
  alterparam sd = 0
  reset
  op
  let iup = $iupv
  let idn = $idnv
  let mismatch_pct = 200*(iup - idn)/(iup + idn)
  let dummy_offset_mv = 1e3*(v(xc.dummy) - v(vctl))
  let replica_offset_mv = 1e3*(v(xc.rep) - v(vctl))
  echo vctl_v $v
  print iup idn mismatch_pct dummy_offset_mv replica_offset_mv
end
.endc

.end
