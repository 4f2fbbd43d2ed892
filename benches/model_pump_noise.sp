pump output current noise with both switches on, as during the reset pulse at lock

.param vc=0.6
vsup vdd 0 {vdd}
iib vdd ib 20u

* vmid from a bypassed rppd divider, as the bias block makes it
xm1 vdd vmid 0 rppd w=0.5u l=190u
xm2 vmid 0 0 rppd w=0.5u l=190u
xm3 vmid 0 cap_cmim w=36u l=36u

* both switches held on through kit buffers
vhi hi 0 {vdd}
vlo lo 0 0
xbu up hi vdd 0 sg13g2_buf_1
xbub upb lo vdd 0 sg13g2_buf_1
xbd dn hi vdd 0 sg13g2_buf_1
xbdb dnb hi vdd 0 sg13g2_inv_1
xbp preset lo vdd 0 sg13g2_buf_1

* vctl held through a plain 10 kohm sense resistor, whose own noise is left out by name
xc vdd 0 up upb dn dnb ib preset vmid vctl charge_pump
rsense vctl hold 10k
vhold hold 0 {vc}

.control
set noaskquit
option itl1=1000 gminsteps=50
alter @vhold[acmag] = 1
noise v(vctl) vhold dec 10 1e3 1e11 1
setplot noise2
print all > totals_pump.txt
echo "pump noise done"
.endc
