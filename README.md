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
estimates.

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

Every figure below is schematic (no layout is extracted yet, and the edge model is not built).
The run is the sign-off run of commit 19f2a31, `signoff run signoff/levee_strobe.toml`, whose
`dline` and `loop` benches ran at the three corners: typical (tt, 1.2 V, 27 C), slow (ss,
1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). `.ci/run` on a clean
clone of commit 9b15944 gave the same figures and ended SIGNOFF OPEN in about 15 minutes.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| lowest lock frequency of any band (MHz) | at most 300 | 181.5 | 153.3 | 217.1 | met |
| highest lock frequency of any band (MHz) | at least 600 | 967.3 | 774.7 | 1174.8 | met |
| least overlap of adjacent bands (%) | at least 10 | 72.6 | 69.6 | 73.8 | met |
| lock from preset on transistors, 300 / 600 MHz (cycles) | at most 200 | 12 / 0 | 0 / 8 | 8 / 25 | met |
| static phase error of stage 4, 300 / 600 MHz (ps) | at most 40 | 6.3 / 1.4 | 28.8 / 8.6 | 2.9 / 7.7 | met |
| analog power at 600 MHz, logic not included (mW) | 8 with the logic | 7.49 | 5.82 | 9.92 | pending |

A lock count of 0 means that the stage-4 error was already within 10 ps of its final mean when
vctl was released, because the preset band at vmid was that close. At the typical corner the
stage-4 error at the release of vctl was 2.8 ps at 600 MHz and 34 ps at 300 MHz.

Further figures of the same run, which no row of the specification judges:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| ring ratio f_ring / f_ref at band 4, 300 / 600 MHz | 1.122 / 0.561 | 0.895 / 0.448 | 1.390 / 0.695 |
| preset band, 300 / 600 MHz | 1 / 5 | 2 / 7 | 0 / 4 |
| settling of a band step while locked, to 10 % (cycles), 300 / 600 MHz | 23.2 / 55.6 | 63.7 / 68.3 | 18.9 / 13.2 |
| systematic eight-phase spacing error in lock, no mismatch (ps), 300 / 600 MHz | 3.9 / 4.7 | 10.7 / 10.5 | 7.1 / 3.1 |
| stage fit, rms / worst error (%) | 7.7 / 18.0 | 8.5 / 24.2 | 8.6 / 22.7 |

Every other row of the specification is pending, with its reason in `signoff/pending`: spacing
under mismatch, supply-ripple jitter, random jitter, power with the logic, the model rows, the
logic bench and its flow. The block figures and bench wall times are in `doc/datasheet.rst`.

## Use

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, Python 3 and GNU make. The Python
packages, cocotb among them, are in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, with its reason.

On a fresh machine, the main job (the closed loop on transistors at the typical corner, from the
predictive preset, at 600 MHz) runs with

    make loop

and the tests pass with

    make test

Both install the Python packages of `requirements.txt` first. `make loop FREF=300` runs the loop
at 300 MHz, and `make signoff` runs every check. The run folders are under `build/`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | figures, each labelled schematic, model or extracted, with the run that made it |
| `doc/design_review.rst` | review findings, their fixes and the tests that cover them |
| `doc/design_failures.rst` | versions that did not work, with cause and fix |
