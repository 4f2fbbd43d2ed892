tail currents of every band over vctl, bias levels

.control
set noaskquit
save all
compose vctl_points values VCTL_POINTS
let vctl_points = vctl_points - 1000
let band = 0
let index = 0
let vc = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let current_ua = 0
while band < 8
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vcode2 dc = bit2
  alter vcode1 dc = bit1
  alter vcode0 dc = bit0
  let index = 0
  while index < length(vctl_points) - 1
    let vc = vctl_points[index]
    alter vcontrol dc = vc
    op
    let current_ua = 1e6*i(vtail_sense)
    echo "tail band=$&band vctl=$&vc current_ua=$&current_ua"
    if band = 4
      if index = 0
        let swing_v = v(vdd) - v(vsw)
        let vmid_v = v(vmid)
        print swing_v vmid_v
      end
    end
    let index = index + 1
  end
  let band = band + 1
end
.endc
