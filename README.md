# Levee-Strobe

Levee-Strobe is a receive-side forwarded-clock delay-locked loop for die-to-die links on IHP
SG13G2 at 1.2 V. A differential forwarded clock of 300 to 600 MHz enters a CML receiver and a
line of four CML delay stages, which the loop locks to half a reference period. The four stage
outputs and their complements are eight phases 45 degrees apart. A 128-step CML phase
interpolator places the sampling strobe for 0.6 to 1.2 Gb/s DDR lanes, and a CML-to-CMOS
converter beside the lane samplers makes the CMOS strobe.

The coarse band is chosen by a predictive preset. At start-up the line runs as a ring, the ratio
of ring to reference frequency measures the reference period in units of the line's own delay,
and a threshold table made from a fit of the ring-oscillator equation of Docking and Sachdev
("An Analytical Equation for the Oscillation Frequency of High-Frequency Ring Oscillators",
section IV, equation (15)) turns that ratio into the band.

```
 forwarded clock    +--------+   +-----+   +-----+-----+-----+-----+
 50 ohm, 150 fF --->| rx_cml |-->| sel |-->| st1 | st2 | st3 | st4 |--+  s1..s4 (p, n)
                    +--------+   +-----+   +-----+-----+-----+-----+  |
                        |         ^   |     ring mode: st4 inverted    |
                        |         +---|--------------------------------+
                     c_ref        c_pd  c_clk                    c_fb
                        |          +-----------> pfd <-----------+
                        |                  up, dn, lead, near
                        v                        v
                 logic (SystemVerilog)     charge_pump --> vctl --> line fine control
                        |  band, ring, preset, rst, phase select, weights
 s1..s4 --> interp --> CML strobe wire --> c_strobe at the lane --> sampler clocks
```

## Blocks

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and cap_cmim, in
`analog/`. The top level `analog/levee_strobe.spice` connects them and holds the wire-load
estimates between blocks. The delay line with its replica bias is drawn by
`layout/delay_line.py` (`make layout` writes `build/layout/delay_line.gds`). Its own
configuration `signoff/delay_line.toml` checks DRC, LVS and extraction and runs the `line` bench,
and every bench of `signoff/levee_strobe.toml` that holds the line simulates the extracted
netlist. The other blocks are not drawn yet.

| Block | File | Function |
|---|---|---|
| bias | `analog/bias.spice` | reference current (vdd - vsw) / R of an rppd resistor, swing reference vsw, preset level vmid |
| rx_cml | `analog/rx_cml.spice` | two CML stages with rppd loads |
| delay_line | `analog/delay_line.spice` | ring selector, four stages with pMOS triode loads, replica bias, 3-bit coarse DAC, fine control |
| pfd | `analog/pfd.spice` | tristate detector of two resettable flip-flops, reset input, lead and near outputs |
| charge_pump | `analog/charge_pump.spice` | replica-feedback pump whose current follows the line's fine control, 1.2 pF MIM loop capacitor, preset switch |
| vctl_monitor | `analog/vctl_monitor.spice` | two comparators with hysteresis at vdd/3 and 2 vdd/3, the ends of the usable vctl range |
| interp | `analog/interp.spice` | two 4:1 CML selectors and 16 steered unit cells |
| cml2cmos | `analog/cml2cmos.spice` | light differential-to-CMOS converter for the logic's clocks, the phase samplers and the detector |
| cml2cmos_strobe | `analog/cml2cmos_strobe.spice` | strobe converter beside the lane samplers |
| cml_dummy | `analog/cml_dummy.spice` | converter input stage alone, the dummy load on s1 and s3 |

The logic is synthesisable SystemVerilog in `rtl/` (top `levee_strobe_logic`): start-up sequencer,
range check, ring count and preset, band search, lock, false-lock and stuck-lock detection, the
reference watchdog and 16-bit registers. The edge model is in `model/` (`edge.py`, with the block
parameters of `parameters.py`, the jitter estimate of `noise.py` and the correction bandwidth of
`bandwidth.py`), and its cocotb harness around the RTL is in `benches/logic/`.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit f3d0b61
(`signoff run` on both configurations) at the three corners: typical (tt, 1.2 V, 27 C), slow
(ss, 1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). The delay line is
the extracted netlist of its layout in every bench, and the other blocks are schematics. Phase
figures are taken at trtol 1 with a maximum step of T/100. lock_cycles comes from the settling run
on a behavioural line with every other block on transistors, and the static phase error, period
step and power from transistor runs near lock. Model figures come from the edge model fitted to
block benches at the same corner and closed around the RTL through cocotb. The analog
configuration of the line ended SIGNOFF PASS (DRC clean, LVS matched, its layout fault caught).
The models configuration ended SIGNOFF OPEN: its three faults were caught, 28 of its 32 rows were
met, and the four it missed (phase spacing, the static phase error at slow and 600 MHz, model
agreement at the slow corner and random jitter) are in `signoff/pending` with their reasons.
Only SIGNOFF PASS is signed off, so the design is not signed off yet. The whole of `.ci/run` took
92.4 minutes.

<!-- results table: doc/figures.py -->

Generated by doc/figures.py from the sign-off run of .ci/run on a clean clone of commit f3d0b61.

| Row | Source | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| lowest lock frequency over the vctl window (MHz) | extracted line | at most 300 | 195.6 | 155.9 | 244.4 |
| highest lock frequency over the vctl window (MHz) | extracted line | at least 600 | 839.1 | 657.6 | 1044.3 |
| least overlap of adjacent bands (%) | extracted line | at least 10 | 47.3 | 45.0 | 48.7 |
| lock from preset, settling run, 300 / 600 MHz (cycles) | behavioural line | at most 200 | 68 / 68 | 68 / 68 | 68 / 68 |
| static phase error of stage 4, 300 / 600 MHz (ps) | extracted line | at most 40 | 9.647 / 12.978 | 0.882 / refused | 22.715 / 7.183 |
| static phase error, 200 ps input edges, 300 MHz (ps) | extracted line | at most 40 |  | 1.65 |  |
| period step settling to 10 %, transistors, 300 / 600 MHz (cycles) | extracted line | no row | 16.28 / 32.74 | 15.33 / 34.41 | 12.89 / 23.87 |
| period step settling to 10 %, model, 300 / 600 MHz (cycles) | model | no row | 18.18 / 37.28 | 21.10 / 43.95 | 13.86 / 26.84 |
| settling, model against transistors, 300 / 600 MHz (%) | model and extracted line | at most 20 | 11.7 / 13.9 | 37.6 / 27.7 | 7.6 / 12.4 |
| error overshoot after the period step, 300 / 600 MHz (%) | extracted line | no row | 0.04 / 0.17 | 2.19 / 1.84 | 0.04 / 0.02 |
| detector gain near lock, transistors, 300 / 600 MHz (uA) | extracted line | no row | 148.4 / 170.1 | 138.9 / none | 183.4 / 210.2 |
| detector gain at the model's lock point, 300 / 600 MHz (uA) | model deck | no row | 175.6 / 174.2 | 145.4 / 139.8 | 200.4 / 211.1 |
| power at 600 MHz with the logic, logic share (mW) | extracted line, Liberty estimate | at most 8 | 6.37, 1.43 |  |  |
| strobe jitter, 20 mV at 50 MHz on vdd (ps pk-pk) | extracted line | at most 10 | 7.41 | 4.09 | 7.15 |
| eight-phase spacing, 10 mismatch samples (ps) | extracted line | at most 15 | 7.8 to 58.5, 8 of 10 over |  |  |
| added random jitter, 1 to 300 MHz (ps rms) | noise bench, estimate | at most 4 | 4.11 | 3.97 | 4.85 |
| loop correction bandwidth, worst (MHz) | model | at most 10 | 5.50 | 4.50 | 6.95 |
| loop correction bandwidth of the period step, 300 / 600 MHz (MHz) | extracted line | at most 10 | 4.53 / 4.84 | 4.47 / 3.52 | 7.89 / 7.72 |
| step figure at the same point (MHz) | model | no row | 5.82 | 4.78 | 7.75 |
| lowest correction bandwidth (MHz) | model | no row | 3.85 | 2.91 | 5.79 |
| line delay's equivalent time constant after a vctl step (ns) | model deck | no row | 4.197 | 8.296 | 2.604 |
| lock from preset, worst, from a ring started with one edge (cycles) | model | at most 200 | 164 | 168 | 164 |
| lock by band search, worst (cycles) | model | at most 1000 | 283 | 287 | 283 |
| preset band against search (bands) | model | at most 1 | 1 | 1 | 1 |
| false locks, missed out-of-range references | model | 0 | 0, 0 | 0, 0 | 0, 0 |
| near accepts 20 ps and refuses 60 ps | schematic | both | yes | yes | yes |
| from reset at 600 MHz: left idle, bias wait ended, clk_ref runs | extracted line and RTL | 1, 1, 1 | 1, 1, 1 |  |  |
| logic bench failures, unknown outputs after reset | RTL | 0 | 0, 0 |  |  |
| cycles from a lost phase to loss_of_lock, worst | RTL and model | no row | 278 |  |  |

<!-- end of results table -->

The static phase error is refused at slow and fast at 600 MHz, where the near output was low at
comparisons near the zero-charge error. Each row open after three attempts has them in
`signoff/pending` and in `doc/design_failures.rst`. Every open row and part is in
`signoff/pending` with its reason and figures. The block figures, the time steps, the layout,
crossings and bench wall times are in `doc/datasheet.rst`.

## Use

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, Python 3 and GNU make. The Python
packages, cocotb among them, are in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, with its reason.

On a fresh machine, the main job runs with

    make loop

and the tests pass with

    make test

Both install the Python packages of `requirements.txt` first, and `make loop` draws the delay line
before it simulates. `make loop` runs the whole top level on transistors from reset at the typical
corner and 600 MHz, with the RTL acting through d_cosim on the top level's clk_ref and its bias_en
driving en. The band comes from the preset table applied to the ratio of a separate ring run
(band 4, vctl at vmid) to the reference, and the logic runs in fixed-band mode at that band, so
the logic's own ring count and preset do not run there. `make loop FREF=300 CORNER=slow` runs it
at another rate and corner, and `make signoff` runs every check of both configurations. The run
folders are under `build/`. The whole loop takes about 40 minutes a corner, so CI judges the loop
in two shorter runs instead: the `loop` bench's settling run on a behavioural line with the RTL
replayed in Icarus, and its transistor runs near lock and through a period step (see
`doc/datasheet.rst`). The `startup` bench runs the top level from reset with the logic on its own
clk_ref through the bias wait.
`make convergence` runs the charge of one comparison at several time steps. `make fit-report` writes the
stage-delay fit report at the three corners with its plots, `make strobe-sweep` the strobe
position, DNL and INL of all 128 codes at 300 and 600 MHz, and `make flow` takes the logic through
the kit's OpenROAD flow.

The forwarded clock has linear edges of 60 ps from 20 to 80 %. The loop, static, supply and spacing
benches take another edge from `edge_ps` in a row's `at` or on the command line, for example
`signoff sim signoff/levee_strobe.toml loop --corner slow --at fref_mhz=300 --at edge_ps=200`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | figures, each labelled schematic, model or extracted, with the run that made it |
| `doc/design_review.rst` | review findings, their fixes and the tests that cover them |
| `doc/design_failures.rst` | versions that did not work, with cause and fix |
