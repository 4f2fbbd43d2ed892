interpolator strobe delay against code at 600 MHz
.param fref_mhz=600
.param code=0
.param tper={1/(fref_mhz*1e6)}
.param tedge=80p
.param tstart=1n
.param tstep={tper/100}
.param tstop={tstart+5*tper}
.include ../analog/interp.spice
.include ../analog/cml2cmos_strobe.spice
.include ../analog/bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* code to selector and thermometer bits
.param octant={floor(code/16)}
.param fine={code-16*octant}
.param odd_octant={octant-2*floor(octant/2)}
.param count={odd_octant > 0.5 ? 16-fine : fine}
.param even_phase={odd_octant > 0.5 ? octant+1 : octant}
.param odd_phase={odd_octant > 0.5 ? octant : octant+1}
.param select_a={floor(even_phase/2)-4*floor(even_phase/8)}
.param select_b={floor((odd_phase-1)/2)}

vsup vdd 0 {vdd}
vgnd vss 0 0
* period and threshold for the control script
vperiod period 0 {tper}
vhalf half 0 {vdd/2}
vfirst first 0 {tstart+3*tper-tper/4}

* eight phases from four stage outputs, each behind 2 kohm like a line stage
vs1p vdd src1p pulse(0.4 0 {tstart+1*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vs1n vdd src1n pulse(0 0.4 {tstart+1*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
rs1p src1p s1p 2k
rs1n src1n s1n 2k
vs2p vdd src2p pulse(0.4 0 {tstart+2*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vs2n vdd src2n pulse(0 0.4 {tstart+2*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
rs2p src2p s2p 2k
rs2n src2n s2n 2k
vs3p vdd src3p pulse(0.4 0 {tstart+3*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vs3n vdd src3n pulse(0 0.4 {tstart+3*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
rs3p src3p s3p 2k
rs3n src3n s3n 2k
vs4p vdd src4p pulse(0.4 0 {tstart+4*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vs4n vdd src4n pulse(0 0.4 {tstart+4*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
rs4p src4p s4p 2k
rs4n src4n s4n 2k

* control bits through kit buffers
vsela0 sela0_in 0 {abs(select_a-0) < 0.5 ? vdd : 0}
xsela0 sela0 sela0_in vdd vss sg13g2_buf_1
vsela1 sela1_in 0 {abs(select_a-1) < 0.5 ? vdd : 0}
xsela1 sela1 sela1_in vdd vss sg13g2_buf_1
vsela2 sela2_in 0 {abs(select_a-2) < 0.5 ? vdd : 0}
xsela2 sela2 sela2_in vdd vss sg13g2_buf_1
vsela3 sela3_in 0 {abs(select_a-3) < 0.5 ? vdd : 0}
xsela3 sela3 sela3_in vdd vss sg13g2_buf_1
vselb0 selb0_in 0 {abs(select_b-0) < 0.5 ? vdd : 0}
xselb0 selb0 selb0_in vdd vss sg13g2_buf_1
vselb1 selb1_in 0 {abs(select_b-1) < 0.5 ? vdd : 0}
xselb1 selb1 selb1_in vdd vss sg13g2_buf_1
vselb2 selb2_in 0 {abs(select_b-2) < 0.5 ? vdd : 0}
xselb2 selb2 selb2_in vdd vss sg13g2_buf_1
vselb3 selb3_in 0 {abs(select_b-3) < 0.5 ? vdd : 0}
xselb3 selb3 selb3_in vdd vss sg13g2_buf_1
vw0 w0_in 0 {count > 0.5 ? vdd : 0}
xw0 w0 w0_in vdd vss sg13g2_buf_1
vw1 w1_in 0 {count > 1.5 ? vdd : 0}
xw1 w1 w1_in vdd vss sg13g2_buf_1
vw2 w2_in 0 {count > 2.5 ? vdd : 0}
xw2 w2 w2_in vdd vss sg13g2_buf_1
vw3 w3_in 0 {count > 3.5 ? vdd : 0}
xw3 w3 w3_in vdd vss sg13g2_buf_1
vw4 w4_in 0 {count > 4.5 ? vdd : 0}
xw4 w4 w4_in vdd vss sg13g2_buf_1
vw5 w5_in 0 {count > 5.5 ? vdd : 0}
xw5 w5 w5_in vdd vss sg13g2_buf_1
vw6 w6_in 0 {count > 6.5 ? vdd : 0}
xw6 w6 w6_in vdd vss sg13g2_buf_1
vw7 w7_in 0 {count > 7.5 ? vdd : 0}
xw7 w7 w7_in vdd vss sg13g2_buf_1
vw8 w8_in 0 {count > 8.5 ? vdd : 0}
xw8 w8 w8_in vdd vss sg13g2_buf_1
vw9 w9_in 0 {count > 9.5 ? vdd : 0}
xw9 w9 w9_in vdd vss sg13g2_buf_1
vw10 w10_in 0 {count > 10.5 ? vdd : 0}
xw10 w10 w10_in vdd vss sg13g2_buf_1
vw11 w11_in 0 {count > 11.5 ? vdd : 0}
xw11 w11 w11_in vdd vss sg13g2_buf_1
vw12 w12_in 0 {count > 12.5 ? vdd : 0}
xw12 w12 w12_in vdd vss sg13g2_buf_1
vw13 w13_in 0 {count > 13.5 ? vdd : 0}
xw13 w13 w13_in vdd vss sg13g2_buf_1
vw14 w14_in 0 {count > 14.5 ? vdd : 0}
xw14 w14 w14_in vdd vss sg13g2_buf_1
vw15 w15_in 0 {count > 15.5 ? vdd : 0}
xw15 w15 w15_in vdd vss sg13g2_buf_1

* interpolator, bias current from the bias block
ven en_in 0 {vdd}
xen en en_in vdd vss sg13g2_buf_1
xbias vdd vss en ib_rx ib_line ib ib_cp ib_strobe vsw vmid vwin_low vwin_high bias
cw_ib ib vss 20f ; wire estimate, 100 um route
cw_ibstrobe ib_strobe vss 20f ; wire estimate, 100 um route
vinterp vdd vdd_interp 0
xdut vdd_interp vss s1p s1n s2p s2n s3p s3n s4p s4n sela3 sela2 sela1 sela0 selb3 selb2 selb1 selb0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ib outp outn interp
coutp outp vss 20f ; wire estimate, 100 um strobe route
coutn outn vss 20f ; wire estimate, 100 um strobe route

* strobe converter and samplers at the lane
xlane vdd vss outp outn strobe strobeb ib_strobe cml2cmos_strobe
xff1 q1 strobe vss vdd vdd vss sg13g2_dfrbpq_1
xff2 q2 strobe vss vdd vdd vss sg13g2_dfrbpq_1
cstrobe strobe vss 10f ; wire estimate
cstrobeb strobeb vss 2f ; wire estimate

.option method=trap noinit
.tran {tstep} {tstop}
.control
* code 0 also gives the supply current
run
meas tran iavg avg i(vinterp) from=1n
let interp_power_mw = (iavg + 20e-6) * v(vdd)[0] * 1e3
print interp_power_mw

* Results live in the const plot, because every reset starts a new plot.
setplot const
let tper = tran1.v(period)[0]
let half = tran1.v(half)[0]
let first = tran1.v(first)[0]
let delays = vector(30)
let steps = vector(30)
let state = vector(3)
let state[2] = -10
setplot tran1

* A failed measure keeps its old value, so the output edge is preset to a
* time that makes the printed figures fail.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 60 61 62 63 64 65 66 67 68
  if $c > 0
    alterparam code=$c
    reset
    run
  end
  let phase0 = v(s4n) - v(s4p)
  let tref = 0
  let tout = -1
  meas tran tref when phase0=0 rise=1 td=$&first
  meas tran tout when v(strobe)=$&half rise=1 td=$&tref
  let delay = tout - tref
  let delay_ps = delay * 1e12
  echo "delay_ps_code$c = $&delay_ps"
  let index = state[0]
  let nsteps = state[1]
  let expected = state[2] + 1
  let delays[$&index] = delay
  if $c = expected
    let step = (delay - delays[$&index - 1]) / (tper / 128) - 1
    echo "dnl_lsb_code$c = $&step"
    let steps[$&nsteps] = step
    let state[1] = nsteps + 1
  end
  let state[2] = $c
  let state[0] = index + 1
end
let last = state[1] - 1
let dnl_lsb = vecmax(abs(steps[0,$&last]))
let lsb_ps = tper / 128 * 1e12
print lsb_ps dnl_lsb
.endc
.end
