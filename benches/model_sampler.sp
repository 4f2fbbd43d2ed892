decision point of the phase sampler flip-flop against its clock

.option method=trap
.param lead=100p dlevel=1

vsup vdd 0 {vdd}

* clock and data through kit inverters, data edge lead ahead of the clock edge at 2 ns
vclkin clkin 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
vdin din 0 pwl(0 {vdd*dlevel} {2n-lead} {vdd*dlevel} {2n-lead+40p} {vdd*(1-dlevel)})
xic clk clkin vdd 0 sg13g2_inv_2
xid d din vdd 0 sg13g2_inv_2
xff q clk d vdd vdd 0 sg13g2_dfrbpq_1
cwq q 0 3f

.control
set noaskquit
setplot const
let low = -100e-12
let high = 400e-12
let middle = 0
let captured = 0
let sampler_rise_ps = 0
let sampler_fall_ps = 0
foreach level 1 0
  alterparam dlevel = $level
  let low = -100e-12
  let high = 400e-12
  let k = 0
  while k < 11
    let middle = (low + high)/2
    alterparam lead = $&middle
    reset
    tran 2p 3n 0 10p
    meas tran qend find v(q) at=2.9n
    if $level = 1
      let captured = qend gt v(vdd)[0]/2
    else
      let captured = qend lt v(vdd)[0]/2
    end
    if captured
      let high = middle
    else
      let low = middle
    end
    let k = k + 1
  end
  if $level = 1
    let sampler_rise_ps = 1e12*(low + high)/2
  else
    let sampler_fall_ps = 1e12*(low + high)/2
  end
end
print sampler_rise_ps sampler_fall_ps
.endc
