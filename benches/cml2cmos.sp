strobe converter beside the lane, 20 mV supply ripple at 50 MHz
.param fref_mhz=600
.param ripple=0
.param tper={1/(fref_mhz*1e6)}
.param tedge=80p
.param tstep={tper/200}
.param tstop={tper*6+20n}
.include ../analog/cml2cmos.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup vdd 0 sin({vdd} {ripple/2} 50meg 0 0 0)
vgnd vss 0 0
* period and threshold for the control script
vperiod period 0 {tper}
vhalf half 0 {vdd/2}

* cml drive referenced to vdd, as a stage output is
vdp vdd sp pulse(0.4 0 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
vdn vdd sn pulse(0 0.4 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
* 2 kohm stands for the output resistance of a line stage
rsp sp inp 2k
rsn sn inn 2k
cinp inp vss 4f ; wire estimate
cinn inn vss 4f ; wire estimate

* converter current
vmeas vdd vddc 0
xdut vddc vss inp inn out outb cml2cmos

* two lane samplers
xff1 q1 out vss vdd vdd vss sg13g2_dfrbpq_1
xff2 q2 out vss vdd vdd vss sg13g2_dfrbpq_1
cout out vss 10f ; wire estimate
coutb outb vss 2f ; wire estimate

.option method=trap noinit
.tran {tstep} {tstop}
.control
* quiet supply
run
let tper = v(period)[0]
let half = v(half)[0]
let nfirst = 4
let nedges = floor(20n / tper) + 1
let quiet = vector(2 * nedges)
let vdiff = v(inp) - v(inn)
* A failed measure keeps its old value, so every one is preset to a value that
* makes the printed figures fail.
let k = 0
while k < nedges
  let n = nfirst + k
  let tr = 1
  let tf = 1
  let orise = 0
  let ofall = 0
  meas tran tr when vdiff=0 rise=$&n
  meas tran tf when vdiff=0 fall=$&n
  meas tran orise when v(out)=$&half rise=$&n
  meas tran ofall when v(out)=$&half fall=$&n
  let quiet[2 * k] = orise
  let quiet[2 * k + 1] = ofall
  let k = k + 1
end
let delay_rise_ps = (orise - tr) * 1e12
let delay_fall_ps = (ofall - tf) * 1e12
let duty_error_pct = abs(delay_fall_ps - delay_rise_ps) * 1e-12 / tper * 100
meas tran iavg avg i(vmeas) from=5n to=20n
let supply_ua = iavg * 1e6
print delay_rise_ps delay_fall_ps duty_error_pct supply_ua

* 20 mV pk-pk at 50 MHz on vdd
alterparam ripple=0.02
reset
run
let nfirst = tran1.nfirst
let nedges = tran1.nedges
let half = tran1.half
let moved = vector(2 * nedges)
let k = 0
while k < nedges
  let n = nfirst + k
  let orise = 0
  let ofall = 0
  meas tran orise when v(out)=$&half rise=$&n
  meas tran ofall when v(out)=$&half fall=$&n
  let moved[2 * k] = orise
  let moved[2 * k + 1] = ofall
  let k = k + 1
end
let shift = (moved - tran1.quiet) * 1e12
let strobe_dj_ps = vecmax(shift) - vecmin(shift)
let ps_per_mv = strobe_dj_ps / 20
print strobe_dj_ps ps_per_mv
.endc
.end
