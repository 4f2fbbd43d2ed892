line, receiver, interpolator and converter noise at the crossing, and the slopes of their edges

* Bench current into vpl. It is zero except in the two runs that move the load gates, where the
* replica loop stays closed, so vpl moves by a few mV and the tails hold.
iload 0 xline.vpl dc 0

.control
set noaskquit
set filetype=ascii
option itl1=1000 gminsteps=50
alter vcode2 dc = BAND_BIT2
alter vcode1 dc = BAND_BIT1
alter vcode0 dc = BAND_BIT0
alter vcontrol dc = CONTROL_V
alter @vcontrol[acmag] = 1
let period = PERIOD_NS*1e-9
let high = period/2 - 100p
let settle = 6*period
let stop = 8*period
let step = period/200
alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]

* slopes at the rising crossings after settling
tran $&step $&stop 0 $&step
let half = v(vdd)[0]/2
let drx = v(inp)-v(inn)
let dlin = v(linp)-v(linn)
let dstage = v(s2p)-v(s2n)
let dlane = v(lanep)-v(lanen)
let dclock = v(clk_ref)-half
wrdata edges.txt drx dlin dstage dlane dclock

* balanced inputs put every stage at its crossing for the noise runs
alter @vclockp[pulse] = [ 0.9 0.9 0 100p 100p 1n 2n ]
alter @vclockn[pulse] = [ 0.9 0.9 0 100p 100p 1n 2n ]

noise v(inp,inn) vcontrol dec 10 1e3 1e11 1
setplot noise1
wrdata spectrum_rx.txt onoise_spectrum
write sources_rx.raw
setplot noise2
print all > totals_rx.txt

noise v(linp,linn) vcontrol dec 10 1e3 1e11 1
setplot noise3
wrdata spectrum_selector.txt onoise_spectrum
write sources_selector.raw
setplot noise4
print all > totals_selector.txt

noise v(s2p,s2n) vcontrol dec 10 1e3 1e11 1
setplot noise5
wrdata spectrum_stage.txt onoise_spectrum
write sources_stage.raw
setplot noise6
print all > totals_stage.txt

noise v(lanep,lanen) vcontrol dec 10 1e3 1e11 1
setplot noise7
wrdata spectrum_interp.txt onoise_spectrum
write sources_interp.raw
setplot noise8
print all > totals_interp.txt

noise v(clk_ref) vcontrol dec 10 1e3 1e11 1
setplot noise9
wrdata spectrum_converter.txt onoise_spectrum
write sources_converter.raw
setplot noise10
print all > totals_converter.txt

* the tail node carries every noise that moves the stage current, referred to vctl at low frequency
noise v(xline.tail2) vcontrol dec 10 1e3 1e11 1
setplot noise11
wrdata spectrum_tail.txt onoise_spectrum inoise_spectrum
write sources_tail.raw
setplot noise12
print all > totals_tail.txt

noise v(xline.vpl) vcontrol dec 10 1e3 1e11 1
setplot noise13
write sources_load.raw

* line delay against the load gates
alter @vclockp[pulse] = [ 0.75 1.05 0 100p 100p $&high $&period ]
alter @vclockn[pulse] = [ 1.05 0.75 0 100p 100p $&high $&period ]
alter iload dc = 2u
tran $&step $&stop 0 $&step
wrdata load_up.txt v(s4p)-v(s4n) v(xline.vpl)
alter iload dc = -2u
tran $&step $&stop 0 $&step
wrdata load_down.txt v(s4p)-v(s4n) v(xline.vpl)
echo "noise runs done"
.endc
