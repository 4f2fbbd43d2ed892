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
parameters of `parameters.py` and the jitter estimate of `noise.py`), and its cocotb harness around
the RTL is in `benches/logic/`.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit 22b8a0d
(`signoff run` on both configurations) at the three corners: typical (tt, 1.2 V, 27 C), slow
(ss, 1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). The delay line is
the extracted netlist of its layout in every bench, and the other blocks are schematics. Transistor
figures run every analog block on transistors, with the RTL acting in the loop through d_cosim.
Model figures come from the edge model fitted to block benches at the same corner and closed
around the RTL through cocotb. The analog configuration of the line ended SIGNOFF PASS (DRC clean,
LVS matched, its layout fault caught). The models configuration had every failing row in
`signoff/pending`, but its circuit fault was not caught, because the patch still changed only the
schematic of the drawn line; the patch now changes the layout too (see `doc/datasheet.rst`).

| Row | Source | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| highest lock frequency of the drawn line alone (MHz) | extracted | at least 600 | 839.1 | 658.7 | 1043.9 | met |
| lowest lock frequency over the vctl window (MHz) | extracted line | at most 300 | 195.6 | 155.9 | 244.4 | met |
| highest lock frequency over the vctl window (MHz) | extracted line | at least 600 | 839.1 | 657.6 | 1044.3 | met |
| least overlap of adjacent bands (%) | extracted line | at least 10 | 47.3 | 45.0 | 48.7 | met |
| lock from preset, 300 / 600 MHz (cycles) | extracted line | at most 200 | 68 / 80 | 68 / 80 | 76 / 72 | met |
| static phase error of stage 4, 300 / 600 MHz (ps) | extracted line | at most 40 | 27.0 / 14.2 | 19.2 / 21.2 | 20.0 / 2.5 | met |
| static phase error, 200 ps input edges, 300 MHz (ps) | extracted line | at most 40 | | 7.5 | | met once, not in CI |
| power at 600 MHz with the logic (mW) | extracted line | at most 8 | 5.09 | | | met |
| strobe jitter for 20 mV at 50 MHz on vdd (ps pk-pk) | extracted line | at most 10 | 10.56 | 7.30 | 9.25 | not met at typical, no attempt yet |
| eight-phase spacing, 10 mismatch samples (ps) | extracted line | at most 15 | 4.4 to 39.2 | | | not met after three attempts, 5 of 10 over |
| period-step settling, model against transistors, 300 / 600 MHz (%) | both | at most 20 | 292.9 / 14.2 | 49.7 / not measured | 4.8 / 17.6 | not met after three attempts |
| added random jitter, 1 to 300 MHz (ps rms) | model, estimate | at most 4 | 4.57 | 4.21 | 5.37 | not met after three attempts |
| lock from preset, worst (cycles) | model | at most 200 | 168 | 168 | 168 | met |
| lock by band search, worst (cycles) | model | at most 1000 | 279 | 279 | 283 | met |
| preset band against search (bands) | model | at most 1 | 1 | 1 | 1 | met |
| false locks, missed out-of-range references | model | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| loop bandwidth (MHz) | model | at most 10 | 14.9 | 15.1 | 17.1 | not met after three attempts |
| logic bench failures of 29 cases, unknown outputs after reset | RTL | 0 | 0, 0 | | | met |

The model's bandwidth is over the limit at every corner because the detector's charge steps where
its two inputs change order; the transistor period steps imply 3.6 to 9.8 MHz. Each of the four
rows open after three attempts has them in `signoff/pending` and in `doc/design_failures.rst`.
Every open row and part is in `signoff/pending` with its reason and figures. The block figures,
the layout, crossings and bench wall times are in `doc/datasheet.rst`.

## Use

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, Python 3 and GNU make. The Python
packages, cocotb among them, are in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, with its reason.

On a fresh machine, the main job (the whole closed loop on transistors at the typical corner, from
the predictive preset and the ring count, with the RTL acting through d_cosim, at 600 MHz) runs with

    make loop

and the tests pass with

    make test

Both install the Python packages of `requirements.txt` first, and `make loop` draws the delay line
before it simulates. `make loop FREF=300 CORNER=slow` runs it at another rate and corner, and
`make signoff` runs every check of both configurations. The run folders are under `build/`. The
whole loop takes about 20 to 30 minutes a corner, so CI judges the loop in two shorter runs
instead: the `loop` bench's settling run on a behavioural line with the RTL replayed in Icarus,
and its transistor runs near lock and through a period step (see `doc/datasheet.rst`).
`make convergence` runs the charge of one comparison at several time steps.

The forwarded clock has linear edges of 60 ps from 20 to 80 %. The loop, static, supply and spacing
benches take another edge from `edge_ps` in a row's `at` or on the command line, for example
`signoff sim signoff/levee_strobe.toml loop --corner slow --at fref_mhz=300 --at edge_ps=200`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | figures, each labelled schematic, model or extracted, with the run that made it |
| `doc/design_review.rst` | review findings, their fixes and the tests that cover them |
| `doc/design_failures.rst` | versions that did not work, with cause and fix |
