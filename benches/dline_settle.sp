delay line settling after a band step and a vctl step
.option method=trap noinit
.param fclk=450meg
.param period={1/fclk}

* supply, swing reference and line current
vsupply vdd 0 {vdd}
vswing vsw 0 {vdd*2/3}
vrefsense refhigh 0 {vdd/3}
xrefa refhigh refsense 0 rppd w=1u l=155u
xrefb refhigh refsense 0 rppd w=1u l=155u
vrefcurrent refsense 0 0
fline vdd ib vrefcurrent 1
cwire_ib ib 0 20f ; wire estimate, 100 um

* controls through kit buffers
vcode_ring code_ring 0 0
vcode2 code2 0 pwl(0 0 30n 0 30.1n 1)
vcode1 code1 0 pwl(0 1 30n 1 30.1n 0)
vcode0 code0 0 pwl(0 1 30n 1 30.1n 0)
bring ring_in 0 v=v(vdd)*v(code_ring)
bband2 band2_in 0 v=v(vdd)*v(code2)
bband1 band1_in 0 v=v(vdd)*v(code1)
bband0 band0_in 0 v=v(vdd)*v(code0)
xbufring ring ring_in vdd 0 sg13g2_buf_1
xbufband2 band2 band2_in vdd 0 sg13g2_buf_1
xbufband1 band1 band1_in vdd 0 sg13g2_buf_1
xbufband0 band0 band0_in vdd 0 sg13g2_buf_1
vcontrol vctl 0 pwl(0 0.6 80n 0.6 80.1n 0.7)

* forwarded clock, 50 ohm behind 150 fF per side
vclockp clockp 0 pulse(0.75 1.05 0 100p 100p {period/2-100p} {period})
vclockn clockn 0 pulse(1.05 0.75 0 100p 100p {period/2-100p} {period})
rsourcep clockp padp 50
rsourcen clockn padn 50
cpadp padp 0 150f
cpadn padn 0 150f

* receiver copy driving the line input
xdrivep inn padp drivetail 0 sg13_lv_nmos w=16u l=0.26u ng=4
xdriven inp padn drivetail 0 sg13_lv_nmos w=16u l=0.26u ng=4
xdriveloadp vdd inp 0 rppd w=1u l=10u
xdriveloadn vdd inn 0 rppd w=1u l=10u
fdrive drivetail 0 vrefcurrent 7.5
cwire_inp inp 0 12f ; wire estimate, 60 um
cwire_inn inn 0 12f ; wire estimate, 60 um

xline vdd 0 inp inn ring band2 band1 band0 vctl ib vsw linp linn
+ s1p s1n s2p s2n s3p s3n s4p s4n delay_line

* top-level loads, two converter inputs on the line input
xlinload1 vdd linp linn tap
xlinload2 vdd linn linp tap
cwire_linp linp 0 10f ; wire estimate, 50 um
cwire_linn linn 0 10f ; wire estimate, 50 um

* two interpolator and two converter inputs on every stage output
xs1int1 vdd s1p s1n tap
xs1int2 vdd s1p s1n tap
xs1conv1 vdd s1p s1n tap
xs1conv2 vdd s1n s1p tap
xs2int1 vdd s2p s2n tap
xs2int2 vdd s2p s2n tap
xs2conv1 vdd s2p s2n tap
xs2conv2 vdd s2n s2p tap
xs3int1 vdd s3p s3n tap
xs3int2 vdd s3p s3n tap
xs3conv1 vdd s3p s3n tap
xs3conv2 vdd s3n s3p tap
xs4int1 vdd s4p s4n tap
xs4int2 vdd s4p s4n tap
xs4conv1 vdd s4p s4n tap
xs4conv2 vdd s4n s4p tap
cwire_s1p s1p 0 20f ; wire estimate, 100 um
cwire_s1n s1n 0 20f ; wire estimate, 100 um
cwire_s2p s2p 0 20f ; wire estimate, 100 um
cwire_s2n s2n 0 20f ; wire estimate, 100 um
cwire_s3p s3p 0 20f ; wire estimate, 100 um
cwire_s3n s3n 0 20f ; wire estimate, 100 um
cwire_s4p s4p 0 20f ; wire estimate, 100 um
cwire_s4n s4n 0 20f ; wire estimate, 100 um

* copy of an interpolator or converter input
.subckt tap vdd inp inn
xinp outn inp tail 0 sg13_lv_nmos w=4u l=0.13u ng=1
xinn outp inn tail 0 sg13_lv_nmos w=4u l=0.13u ng=1
xloadp vdd outp 0 rppd w=1u l=30u
xloadn vdd outn 0 rppd w=1u l=30u
itail tail 0 50u
.ends

.control
set noaskquit
tran 40p 130n 0 40p
let dlin = v(linp)-v(linn)
let d4 = v(s4p)-v(s4n)

* delay of every rising edge; the line is shorter than one period here
let edges = 56
let edge_time = vector(edges)
let edge_delay = vector(edges)
let k = 0
while k < edges
  let n = k + 1
  let tl = -1
  let t4 = -1
  meas tran tl when dlin=0 rise=$&n
  if tl > 0
    meas tran t4 when d4=0 rise=1 td=$&tl
  end
  if t4 > tl & tl > 0
    let edge_time[k] = tl
    let edge_delay[k] = t4 - tl
  end
  let k = k + 1
end

* settling, from the last edge outside 1 % of the final delay
let k = 0
let band_last = 0
let vctl_last = 0
let band_count = 0
let vctl_count = 0
let band_sum = 0
let vctl_sum = 0
while k < edges
  if edge_time[k] > 70n & edge_time[k] < 80n
    let band_sum = band_sum + edge_delay[k]
    let band_count = band_count + 1
  end
  if edge_time[k] > 120n
    let vctl_sum = vctl_sum + edge_delay[k]
    let vctl_count = vctl_count + 1
  end
  let k = k + 1
end
let band_final = band_sum/band_count
let vctl_final = vctl_sum/vctl_count
let k = 0
while k < edges
  let delay_ps = nint(1e13*edge_delay[k])/10
  let time_ns = nint(1e10*edge_time[k])/10
  echo "edge t_ns=$&time_ns delay_ps=$&delay_ps"
  if edge_time[k] > 30n & edge_time[k] < 80n & abs(edge_delay[k]/band_final - 1) > 0.01
    let band_last = edge_time[k] - 30n
  end
  if edge_time[k] > 80n & abs(edge_delay[k]/vctl_final - 1) > 0.01
    let vctl_last = edge_time[k] - 80n
  end
  let k = k + 1
end
let band_ns = nint(1e10*band_last)/10
let vctl_ns = nint(1e10*vctl_last)/10
echo "settle band_step_ns=$&band_ns vctl_step_ns=$&vctl_ns"
.endc
.end
