delay line closed into a ring at band 4 and vctl 0.6 V, ring period

.control
set noaskquit
alter vcode2 dc = 1
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vcontrol dc = 0.6

* the selector closes the ring at 5 ns, and six periods are timed from 40 ns on
alter @vcode_ring[pwl] = [ 0 0 5n 0 5.1n 1 ]
tran 40p 160n 0 40p
let d4 = v(s4p)-v(s4n)
meas tran first when d4=0 rise=1 td=40n
meas tran last when d4=0 rise=7 td=40n
let ring_mhz = 1e-6*6/(last - first)
echo "ring ring_mhz=$&ring_mhz"
.endc
