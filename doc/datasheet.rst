Levee-Strobe datasheet
======================

Levee-Strobe is a receive-side delay-locked loop for forwarded-clock die-to-die links on IHP
SG13G2 at 1.2 V. It locks a line of four CML stages to half the period of a 300 to 600 MHz
forwarded clock and gives eight phases 45 degrees apart, from which a 128-step interpolator
places the lane strobe. Every figure below is labelled schematic, model or extracted, and names
the run that made it. The delay line is drawn and every bench that holds it simulates its
extracted netlist; every other block is a schematic.

Operation
---------

After reset the logic holds the bias for 64 core cycles (clk_core is clk_ref divided by 4) and
checks the reference against cfg_clk: a count of clk_core cycles during 256 cfg_clk cycles must
lie between FLOOR and CEIL, or cal_fail is set. In preset mode the line is flushed at band 7
during the range check, closed into a ring, and counted at band 4 with vctl held at vmid over WINDOW
reference cycles through a divide-by-two prescaler. The ratio of ring to reference frequency
measures the reference period in units of the line's own delay, and seven thresholds made by
``model/preset.py`` from the stage fit of the ``dline`` bench at the typical corner (equation (15)
of Docking and Sachdev, "An Analytical Equation for the Oscillation Frequency of High-Frequency
Ring Oscillators", section IV, fitted for each load half) turn it into the band. The line then
returns to DLL mode at that band, the detector reset is released in the same core cycle (inside
the detector, on a falling edge of ref), and vctl is released one core cycle later. After a band
search or in fixed-band mode the band is set one core cycle before the detector is released.

Lock is flagged after 16 core cycles with phase 2 low and phase 6 high at the rising edge of
clk_line, near high and vctl inside the window of the vctl monitor (vdd/3 to 2 vdd/3). Near lock
no decision uses the phase-4 sample. A false lock (the harmonic pattern) restarts calibration
through the range check as a band search, and the fourth false lock without a lock between them
sets cal_fail. In fixed-band mode a false lock holds BAND and sets false_lock_seen. Stuck lock,
near low or vctl outside the window for 256 cycles after the release, steps the band toward the
side that frees it, and up whenever the phase-2 sample shows the line longer than a period. After lock, vctl outside the window sets a drift field, and the band is
re-centred only when CTRL.recentre is written. A watchdog on cfg_clk clears lock and sets
loss_of_lock when clk_core stops for 16 cfg_clk cycles.

Band search sets the band bit by bit from the most significant, each trial 64 cycles in DLL mode
with vctl at vmid, the sign taken from the detector's lead output and a high phase-2 sample
counted as too long. An end band with the sign still pointing outward runs in closed loop, and
cal_fail follows only if vctl then leaves the window. Fixed-band mode skips the range check.

Registers
---------

Registers are 16 bits wide, one address each, on the cfg_clk port. CODE reaches the interpolator
through a request and acknowledge handshake, so the interpolator sees only the old or the new
code, and restart and recentre cross as toggles.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Default
   * - 0
     - CTRL
     - bit 0 enable, bits 2:1 mode (0 preset, 1 search, 2 and 3 fixed band), bit 3 restart,
       bit 4 recentre (bits 3 and 4 read 0)
     - enable, preset
   * - 1
     - BAND
     - bits 2:0, the fixed band when written, the band in use when read
     - 0
   * - 2
     - CODE
     - bits 6:0, interpolator code
     - 0
   * - 3
     - STATUS
     - bit 0 lock, bit 1 loss_of_lock (write 1 to clear), bit 2 cal_fail, bit 3
       false_lock_seen, bit 4 reference lost, bit 5 drift low, bit 6 drift high, bits 11:8
       state
     -
   * - 4
     - RATIO
     - last prescaled ring count
     -
   * - 5
     - FLOOR
     - range-check count, lower limit
     - 190 (297 MHz with a 100 MHz cfg_clk)
   * - 6
     - CEIL
     - range-check count, upper limit
     - 388 (606 MHz)
   * - 7
     - WINDOW
     - ring count window in reference cycles, used rounded down to a power of two
     - 64
   * - 8 to 14
     - THRESH1 to THRESH7
     - preset band boundaries, ratio f_ring / f_ref in units of 2^-12
     - from ``rtl/preset_table.svh``

The state field reads 0 idle, 1 bias, 2 range, 3 ring, 4 search, 5 switch, 6 release, 7 track,
8 locked and 9 fail. Register-port inputs must be stable at the falling edge of cfg_clk before
the rising edge that samples them. State and band cross into cfg_clk as one word through a
handshake, so a read returns a value the core held, at most one change behind it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clkp, clkn
     - in
     - forwarded clock, 300 to 600 MHz, 300 mV pk-pk a side about 0.9 V
   * - en
     - in
     - bias enable, active high
   * - ring
     - in
     - line closed into a ring through its selector
   * - band2..band0
     - in
     - coarse band
   * - preset
     - in
     - ties vctl to vmid
   * - rst
     - in
     - clears both detector flip-flops at once, and its release takes effect at the next falling
       edge of the detector's reference input
   * - sela3..sela0, selb3..selb0, w15..w0
     - in
     - interpolator phase selects (one-hot) and thermometer weights
   * - clk_ref, clk_line
     - out
     - CMOS reference and line-input clocks for the logic
   * - ph2, ph4, ph6
     - out
     - CMOS phases for the false-lock samplers (ph6 is s2 inverted)
   * - lead, near
     - out
     - the input that came first, and both detector pulses started within about 20 ps (fast
       corner) to 50 ps (slow corner) of each other
   * - vctl_low, vctl_high
     - out
     - vctl below vdd/3, or above 2 vdd/3, with about 10 to 17 mV of hysteresis
   * - strobe, strobeb
     - out
     - CMOS strobe at the lane

Figures
-------

Every figure in this section comes from the sign-off run of ``.ci/run`` on a clean clone of commit
22b8a0d (``signoff run`` on both configurations). The delay line is the extracted netlist of its
drawn layout in every bench that holds it, and every other block is its schematic with estimated
wire loads between blocks. Transistor figures run every analog block on transistors with the RTL
acting in the loop through d_cosim. Model figures come from the edge model fitted to block benches
at the same corner and closed around the RTL through cocotb. Random jitter is an estimate from
.noise and simulated sensitivities, because ngspice has no periodic noise analysis and its devices
are silent in transient. The figures before extraction, from the run of commit e02687e, are in
brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - Typical
     - Slow
     - Fast
   * - highest lock frequency of the drawn line alone, ``line`` bench (MHz)
     - extracted
     - at least 600
     - 839.1
     - 658.7
     - 1043.9
   * - lowest lock frequency of any band over the vctl window (MHz)
     - extracted line
     - at most 300
     - 195.6 (211.9)
     - 155.9 (170.8)
     - 244.4 (265.4)
   * - highest lock frequency of any band over the vctl window (MHz)
     - extracted line
     - at least 600
     - 839.1 (901.6)
     - 657.6 (712.3)
     - 1044.3 (1109.9)
   * - least overlap of adjacent bands (%)
     - extracted line
     - at least 10
     - 47.3 (48.1)
     - 45.0 (45.7)
     - 48.7 (49.6)
   * - lock from preset, 300 / 600 MHz (cycles)
     - extracted line
     - at most 200
     - 68 / 80 (76 / 68)
     - 68 / 80 (68 / 76)
     - 76 / 72 (84 / 68)
   * - static phase error of stage 4, 300 / 600 MHz (ps)
     - extracted line
     - at most 40
     - 27.0 / 14.2 (17.9 / 21.6)
     - 19.2 / 21.2 (29.7 / 33.3)
     - 20.0 / 2.5 (2.4 / 22.2)
   * - static phase error with 200 ps input edges, 300 MHz (ps)
     - extracted line
     - at most 40 (project row)
     -
     - 7.5
     -
   * - period-step settling, model against transistors, 300 / 600 MHz (%)
     - extracted line and model
     - at most 20
     - 292.9 / 14.2 (144.5 / 1.9)
     - 49.7 / not measured (46.5 / 38.0)
     - 4.8 / 17.6 (9.0 / 37.8)
   * - bandwidth implied by the transistor period step, 300 / 600 MHz (MHz)
     - extracted line
     - no row
     - 9.6 / 5.9 (12.0 / 5.9)
     - 4.3 / 3.6 (3.8 / 3.7)
     - 8.8 / 9.8 (10.8 / 14.6)
   * - power at 600 MHz with the logic (mW)
     - extracted line
     - at most 8
     - 5.09 (5.09)
     -
     -
   * - deterministic jitter at the strobe, 20 mV at 50 MHz on vdd (ps pk-pk)
     - extracted line
     - at most 10
     - 10.56 (8.99)
     - 7.30 (6.99)
     - 9.25 (6.13)
   * - eight-phase spacing error, 600 MHz, 10 mismatch samples (ps)
     - extracted line
     - at most 15
     - 4.4 to 39.2 (5.9 to 49.5)
     -
     -
   * - added random jitter, 1 to 300 MHz, worse of 300 and 600 MHz (ps rms)
     - model, estimate
     - at most 4 (2 stretch)
     - 4.57 (4.96)
     - 4.21 (4.80)
     - 5.37 (6.04)
   * - lock from preset, worst over 300 to 600 MHz (cycles)
     - model
     - at most 200
     - 168 (172)
     - 168 (164)
     - 168 (168)
   * - lock by band search, worst over 300 to 600 MHz (cycles)
     - model
     - at most 1000
     - 279 (579)
     - 279 (275)
     - 283 (283)
   * - preset band against the search result (bands)
     - model
     - at most 1
     - 1 (1)
     - 1 (1)
     - 1 (0)
   * - false locks, out-of-range references missed (runs)
     - model
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - loop bandwidth, worst over 300 to 600 MHz (MHz)
     - model
     - at most 10
     - 14.9 (12.1)
     - 15.1 (17.1)
     - 17.1 (23.1)
   * - near accepts 20 ps and refuses 60 ps
     - schematic
     - both
     - yes
     - yes
     - yes

Static phase error moved with the selector tail as well as with extraction. With a tail 9 %
wider than a stage unit the line input swung about 600 mV against 400 mV at stage 4, and c_pd
switched about 13 ps after its input sooner than c_fb (see ``doc/design_failures.rst``). At the
slow corner and 300 MHz, on the schematic of commit 33a575c, the closed loop without the logic at
200 steps a cycle (``benches/lock_settle.sp``) settled 21 ps early, of which 12.7 ps came from
the converter paths, 8 ps from the detector's unequal input edges, under 1 ps from the pump and
0.1 ps from the line input's duty, and 200 ps input edges moved it by 0.3 ps. The loop bench runs
50 steps a cycle, which at 200 ps edges and slow showed up to 20 ps more before the selector
change. The row with 200 ps edges was measured once in this run and is not in the configuration
that CI runs, because its loop run is the last to start (``signoff/pending``).

The power row adds the analog supply current over the 64 locked cycles before the period step
(4.56 mW) to a transistor-level run of the synthesised logic on kit cells at 600 MHz (0.533 mW,
averaged over 10 ns that start three reference cycles after reset, so the logic is in its bias
wait with every clock running, not in lock).

The logic bench ran 29 cases and none failed; preset_release_cycles gave 87 cycles from the end
of the range check to the vctl release (at most 88) and a worked worst case of 206 cycles with 47
cycles of decay at the bandwidth floor (DR-26, open). The Icarus reset test found no unknown
output. Synthesis gives 2,334 cells and 455 flip-flops, 40,569 um2 of cell area on
sg13g2_stdcell (``make synth`` in the same run).

The model's bandwidth is over the limit because the detector's charge steps where its two inputs
change order, which the charge table, with points every 5 ps from -45 to +10 ps, resolves as a
gain of 368, 285 and 322 uA at typical, slow and fast (the pump gives 127 uA at typical
and 600 MHz). The transistor period steps imply 3.6 to 9.8 MHz. Of the random-jitter estimate the delay line gives
4.42 ps at typical (3.97 ps at slow, 5.27 ps at fast), the interpolator 1.10 ps and the pump
0.31 ps. The estimate fell on the extracted line mainly because the slower line meets each rate
in a higher band with more tail current.

In that run the logic fault gave 22 failing cases of the logic bench and the layout fault (a load
half of the p side on vpl) failed LVS, so both were caught. The circuit fault (the coarse DAC's
band-2 segment cut) was not: its patch still changed only the schematic, the models configuration
simulated the unchanged extracted line, and preset_lock stayed at 168 cycles. The patch now cuts
the segment in the layout script as well and the fault rebuilds the layout (commit fd84e85). In
``signoff run signoff/levee_strobe.toml --only faults`` on a clean clone of commit b38f998 the
planted line gave preset_lock 5000, 440 and 444 cycles at the three corners (the patched layout
passes LVS against the patched schematic).

Bench wall times in the same run, one ngspice thread a run, with signoff running every bench of
every corner at once on eight cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
   * - ``dline``
     - 6.2 min
     - 5.8 min
     - 6.2 min
   * - ``loop`` at 300 / 600 MHz
     - 47.8 / 46.8 min
     - 45.0 / 46.1 min
     - 51.0 / 48.9 min
   * - ``loop`` at 300 MHz with 200 ps edges
     -
     - 25.0 min
     -
   * - ``supply``
     - 33.9 min
     - 32.9 min
     - 23.8 min
   * - ``model``
     - 20.6 min
     - 18.1 min
     - 17.7 min
   * - ``spacing``, each of 10 samples
     - 3.1 to 6.6 min
     -
     -
   * - ``logic``
     - 3.0 min
     -
     -

The specification check of ``signoff/levee_strobe.toml`` took 84 minutes, of which the run with
200 ps edges, started last, made the final 14, and the analog configuration of the line took
under 2 minutes. The extracted line holds about three times the schematic's transistors, because
the extraction writes every finger as a device of its own, and the loop runs took 45 to 51
minutes against 34 to 43 on the schematic line.

Time step and loop runs
-----------------------

Every phase figure (static phase error, settling, spacing, jitter and the charge of one
comparison) is taken at a step where halving it moves the figure by under 1 ps. ``make
convergence`` runs the model's charge deck (the line with its converters driving the detector and
pump, the pump held at 0.6 V) at the typical corner with the line within about 40 ps of lock at
each rate. The figures below come from that target on commit 2b365b0, with T/500 as the
reference.

.. list-table::
   :header-rows: 1

   * - Step
     - Time points a cycle, 600 / 300 MHz
     - Zero-charge error, 600 / 300 MHz (ps)
     - Largest change of the charge against T/500, 600 / 300 MHz (fC)
   * - T/50
     - 67 / 73
     - -10.43 / 11.05
     - 0.82 / 7.02
   * - T/100
     - 114 / 116
     - -9.99 / 5.37
     - 0.74 / 3.13
   * - T/250
     - 264 / 266
     - -10.42 / 7.91
     - 0.09 / 0.35
   * - T/500
     - 514 / 514
     - -10.43 / 7.69
     - 0 / 0
   * - trtol 1, maximum step T/50
     - 88 / 124
     - -10.41 / 7.89
     - 0.19 / 0.38
   * - trtol 1, maximum step T/100
     - 123 / 142
     - -10.40 / 7.74
     - 0.09 / 0.11
   * - trtol 0.5, maximum step T/50
     - 118 / 160
     - -10.32 / 7.46
     - 0.12 / 0.23

A tighter truncation-error tolerance holds the step fine at the edges alone, so trtol 1 with a
maximum step of T/100 is the step of every phase run: the loop bench's settling, near-lock and
period-step runs, the static bench, the whole loop of ``make loop`` and the spacing bench. The
supply bench keeps 200 steps a cycle, and its typical run at 400 steps a cycle moved the strobe
figure by under 0.02 ps. The frequency figures (the ring count, the gain deck, the dline and line
benches) stay at 50 steps a cycle.

The loop figures at two steps, from development runs of ``signoff sim`` on the tree of commit
eac0f37 (trtol 1, T/100) and of the same bench before the step was changed (T/250):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, 600 MHz: T/250 / trtol 1, T/100
     - Slow, 300 MHz: T/250 / trtol 1, T/100
   * - static phase error (ps)
     - 14.70 / 14.47
     - 1.98 / 1.91
   * - period-step settling to 10 % (cycles)
     - 20.23 / 20.20
     - 21.81 / 22.11
   * - overshoot of the error after the step (%)
     - 3.7 / 3.4
     - 14.5 / 15.7
   * - lock_cycles of the settling run
     - 72 / 68
     - 68 / 68

lock_cycles moves in steps of one core cycle (four reference cycles), because the RTL's lock flag
sets it. At slow, 300 MHz and 200 ps input edges the static bench gave 1.15 ps at T/250 and 0.60 ps
at trtol 1, T/100.

The loop deck was profiled with ngspice's ``rusage all`` at typical and 600 MHz on the extracted
line (commit 61378df, 50 steps a cycle, one thread, with about ten other runs sharing the
machine). From 0 to 160 ns, which holds the release at about 111 ns, the deck with the RTL through
d_cosim took 157.4 s, 155.5 s of analysis and 137.8 s of device load for 6,240 time points (144
rejected), and the same deck with the logic's outputs held by kit cells and released at the same
times took 154.2 s, 152.2 s and 135.4 s for 6,265 points (166 rejected). A time point costs about
24 ms, nearly all of it device load, d_cosim adds about 2 %, and KLU saved about 10 %. The first
40 ns alone took 40.5 s with d_cosim (1,517 points). The old loop bench also ran its transient
twice, because ngspice in batch mode runs a deck with a ``.meas`` line and a control section's
``run`` twice (``doc/design_failures.rst``).

The transistor loop is therefore judged in two runs at every corner and at 300 and 600 MHz, as the
specification allows where one run would take over 30 minutes a corner.

1. The settling run (``benches/settling.py``) gives lock_cycles. The line is behavioural: a
   selector and four single-pole tanh stages whose time constant follows vctl through a table
   fitted to the bench's own gain deck at that band, rate and corner, within 1 ps after one
   correction, with the real line's input devices and 18 fF of cap_cmim a side as its loads.
   Every other block is on transistors. The RTL first runs in Icarus on ideal clocks to find the
   reference edges at which it releases the detector and vctl, the deck drives those two lines
   through kit buffers from six cycles before the release to 140 cycles after it, and the RTL then
   runs again on the deck's recorded clk_ref, clk_line, phase-sampler, lead, near and monitor
   outputs. The run is refused when the replay releases at other edges or changes any output to
   the analog blocks after the release. The behavioural line follows vctl at once, so this run
   cannot show the lag of DR-52.
2. Two transistor runs near lock (``benches/loop.py``), with every block on transistors and the
   extracted line, start with vctl set 30 ps of line delay on either side of the gain deck's lock
   point and release rst through the detector's retiming after 3.3 cycles. Each gives 12
   comparisons. The static phase error is the stage-4 error at which the net pump charge per
   comparison, from the change of vctl times 1.2 pF, is zero in a straight-line fit over both
   runs, the worse of the rising and falling edges, and the fit is refused when its points do not
   bracket zero charge. The runs must show ph2 low and ph6 high at every rising edge of clk_line,
   near high once the error is within 20 ps of the zero-charge error, and the error moving toward
   it in both runs. The same runs give the analog power.
3. The period step runs on transistors from the zero-charge vctl, 8 cycles and then a 5 % longer
   or shorter period toward vmid, and prints its settling to 10 % and the overshoot of the error
   and of vctl.

The whole loop from reset with the ring count's band and the RTL through d_cosim (``make loop``,
run at 600 MHz through ``signoff sim signoff/levee_strobe.toml whole_loop`` on the tree of commit
eac0f37, trtol 1 with a maximum step of T/100) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - preset band (ring ratio)
     - 5 (0.4889)
     - 7 (0.3862)
     - 4 (0.6109)
   * - lock from the vctl release, error settled / lock flag (cycles)
     - 14 / 80
     - 45 / 76
     - 8 / 76
   * - static phase error, last 64 cycles before the step (ps)
     - 12.57
     - 20.48
     - 5.71
   * - period-step settling (cycles)
     - 20.03
     - refused, the error still moved 5 ps over its last 48 cycles
     - 14.95
   * - power with the logic (mW)
     - 5.43
     -
     -
   * - time points (rejected), analysis
     - 51,647 (5,876), 1,252 s
     - 43,361 (2,619), 1,101 s
     - 46,635 (3,568), 1,152 s
   * - wall time, with the model's block benches beside it
     - 29.2 min
     - 27.0 min
     - 28.6 min

The model's side of the period step in these runs gave 48.1 % at typical and 59.7 % at fast
against the 20 % of the agreement row. The loop bench in CI no longer runs the model beside the
transistor step, because the model's block benches take about 22 CPU-minutes a corner and rate and
its charge table is still taken at 50 steps a cycle.

Blocks
------

Block figures in this table come from ``make blocks CORNER=...`` on the first loop's blocks, before
commit 510957e, which runs each block bench through ``signoff sim`` at one corner (schematic, no
mismatch). The converters, the detector and the pump have changed since, and their figures for
the second loop follow in the next section. The corners are typical (tt, 1.2 V,
27 C), slow (ss, 1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs).

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - Typical
     - Slow
     - Fast
   * - bias, ``bias_corners``
     - unit current (uA)
     - 20.11
     - 16.88
     - 23.97
   * -
     - vdd - vsw (V)
     - 0.400
     - 0.380
     - 0.420
   * -
     - (vdd - vsw) / I ripple for 20 mV at 50 MHz (% pk-pk)
     - 0.32
     - 0.36
     - 0.27
   * -
     - power (uW)
     - 143
     - 112
     - 182
   * - rx_cml, ``rx_cml``
     - 20 to 80 % rise at 600 MHz (ps)
     - 84.1
     - 97.6
     - 75.3
   * -
     - swing at 600 MHz (V)
     - 0.404
     - 0.362
     - 0.450
   * -
     - power (uW)
     - 886
     - 690
     - 1137
   * - cml2cmos, ``cml2cmos``
     - delay rise / fall at 600 MHz (ps)
     - 117 / 109
     - 142 / 144
     - 100 / 85
   * -
     - strobe shift for 20 mV at 50 MHz (ps pk-pk)
     - 2.69
     - 3.85
     - 1.86
   * -
     - supply current (uA)
     - 280
     - 218
     - 366
   * - interp, ``interp_codes``
     - worst DNL over codes 0 to 20 and 60 to 68, 600 MHz (LSB)
     - 0.46
     - 0.40
     - 0.51
   * -
     - power (mW)
     - 0.101
     - 0.094
     - 0.109
   * - pfd and pump, ``pfd_cp``
     - reset pulse, up / dn (ps)
     - 104 / 99
     - 130 / 120
     - 90 / 78
   * -
     - detector offset, zero of the net charge (ps)
     - 3.4
     - 2.1
     - 2.7
   * -
     - pfd / pump power (uW)
     - 157 / 238
     - 137 / 210
     - 196 / 271
   * - charge_pump, ``cp_dc``
     - static up-down mismatch over vctl 0.3 to 0.9 V (%)
     - -1.3 to 1.7
     - -4.6 to 1.8
     - 0.0 to 2.4
   * - charge_pump, ``cp_preset``
     - vctl within 5 mV of vmid after preset (ns)
     - 12.9
     - 25.2
     - 6.9

The pump currents late in a single 400 ps pulse miss a 5 % match (up to 16 % at the typical
corner and 21 % at the slow corner, at vctl = 0.9 V), although the static currents match within
4.6 %. The interpolator bench steps 30 codes at 600 MHz only, and its worst step (0.51 LSB at
the fast corner, code 1) is the first step of an octant.

Blocks after the second loop
----------------------------

The detector, monitor and converter figures below come from development runs of their block
benches through ``signoff sim`` at one corner each (schematic, no mismatch), on the tree of commit
510957e. The ``pfd_cp`` figures were taken with the charge pump before its last change, and with
the final pump the zero of the net charge moves to -21.0 ps at typical and -26.7 ps at slow
(``pfd_cp`` at those two corners on the same tree).

That offset is mended in the third build: the pump's preset now steers its two current sources
and the gates on upb and dn are gone, and the detector's flip-flops, reset loop and drivers are
wider. Development runs of ``pfd_cp``, ``pfd_rst`` and ``pfd_near`` at typical, slow and fast on
a tree whose changes commit d948ec2 carries (committed then as e2db982, which is not in the
history) gave pulses of 109, 147 and 81 ps, the zero of the net charge at
+0.33, +1.09 and +2.82 ps, a slope near zero of 1.39 to 1.58 times I_cp, 309, 273 and 352 uW for
the detector and 427, 373 and 494 uW for the pump, near accepting 20 ps and refusing 60 ps, and
no wrong first pair after a release. ``pfd_near`` at the three corners on the tree of 7fa19b0 (also carried by d948ec2),
after the near and lead outputs got their own nor, gave the same windows (30, 50 and 20 ps).

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - Typical
     - Slow
     - Fast
   * - vctl_monitor, ``vctl_monitor``
     - hysteresis low / high (mV)
     - 11.0 / 13.5
     - 10.3 / 12.7
     - 13.2 / 16.8
   * -
     - offset low / high (mV)
     - +1.6 / -3.3
     - +0.8 / -1.5
     - +2.6 / -5.7
   * -
     - kickback on vctl (mV), power (uW)
     - 0.043, 21.7
     - 0.036, 16.5
     - 0.051, 29.4
   * - pfd, ``pfd_rst``
     - wrong first pairs, errors of 208 and 312 ps of both signs from both states
     - 0
     - 0
     - 0
   * -
     - release after the falling ref edge (ps)
     - 124 to 158
     - 173 to 176
     - 92 to 93
   * - pfd, ``pfd_near``
     - last accepted offset (ps), near_accept_20ps, near_refuse_60ps
     - 30, 1, 1
     - 50, 1, 1
     - 20, 1, 1
   * - pfd and pump, ``pfd_cp``
     - up / dn pulse (ps), pump before its last change
     - 114 / 104
     - 148 / 133
     - 90 / 78.6
   * - converters, ``cml2cmos``
     - all converters and dummies (mW)
     - 1.578
     - 1.194
     - 2.134
   * -
     - strobe shift for 20 mV at 50 MHz (ps pk-pk)
     - 2.69
     - 3.85
     - 1.86
   * -
     - c_pd against c_fb skew into the detector (ps)
     - 0.001
     - 0.000
     - 0.000

Delay line layout
-----------------

The delay line and its replica bias are drawn by ``layout/delay_line.py`` (``make layout``, KLayout
in batch with the kit's SG13_dev cells) in 328.2 x 47.8 um (15,687 um2). The selector, the four
stages, the dummy stage and the replica half stage are one 25 um slice repeated in a row, so every
stage output reaches the next stage through the same wire. In each slice the input pair is drawn
A-B-B-A, the tail fingers put the band fingers at the centre and both ends, and the load halves sit
in common centroid, each group with shorted dummies at both ends. The p output leaves the slice on
Metal4 and the n output on Metal5, 3.3 um apart, and the feedback lines run above the top rail.
The bias, its rppd resistors and the three MIM capacitors sit beside the row. ``make layout-plot``
renders ``plots/delay_line_layout.png``.

The analog configuration ``signoff/delay_line.toml`` runs the kit's KLayout DRC deck, LVS with
Magic and netgen, and capacitance extraction, and its ``line`` bench finds the highest lock
frequency of any band at the top of the vctl window on the extracted line, loaded as at the top
level. The models configuration simulates the same extracted netlist in every bench that holds the
line. The extraction gives 949 fF of wiring capacitance in all, 9.6 to 9.8 fF on each stage output
with 0.6 to 1.2 fF between the p and n outputs of one stage, 12.4 to 12.5 fF on linp and linn and
108 fF on nbias (``signoff extract`` on commit 0da5cbb).

Every gate is contacted at one end. The gate resistance below uses the kit's 7 ohm per square for
gate poly (its typical ITF file), with R = R_sq W / (3 L n) for n fingers of width W and length L
(``build/layout/delay_line_gates.txt``, written by the layout script).

.. list-table::
   :header-rows: 1

   * - Group
     - Fingers
     - Finger W / L (um)
     - Gate resistance (ohm)
   * - stage and selector pairs
     - 4
     - 4 / 0.26
     - 8.97
   * - stage and selector tail on nbias
     - 9
     - 1 / 0.5
     - 0.52
   * - band-0 and band-1 tail fingers
     - 3, 6
     - 1 / 0.5
     - 1.56, 0.78
   * - load half
     - 1
     - 2.83 / 0.37
     - 17.8

With N = 4 and I_frac = 0.2, equation (15) of Docking and Sachdev turns the pair's 8.97 ohm into an
effective R_g K of 6.5 to 17.9 ohm as the parasitic share of the stage capacitance goes from 0 to 1
(``python3 -m model.fit --gates``). The fit of the extracted line's stage points gives 1,909 and
956 ohm for the lower and upper load halves at typical (the ``dline`` run of ``make table`` on
commit 0da5cbb), about a hundred times more. The fitted term cannot be told from a fixed
delay, because to first order the multiplier adds a fixed delay C R_g K, and the line's own
converters and selector add delay that the fit takes up there. It is kept as a fitting term and
says nothing about the drawn gate resistance.

Crossings
---------

``make crossings`` runs the short block benches at slow and cold (ss, 1.14 V, -40 C, wcs
passives), fast and hot at low supply (ff, 1.14 V, 125 C, bcs), and with the passives against the
transistors (ss at 1.14 V and 125 C with bcs passives, ff at 1.26 V and -40 C with wcs passives).
The figures are from development runs of those benches on the tree of commit 510957e. The delay
line and the interpolator are not in the target yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow, cold
     - Fast, hot, 1.14 V
     - Slow, bcs
     - Fast, wcs
   * - bias unit current (uA)
     - 17.26
     - 21.00
     - 20.45
     - 19.72
   * - bias enable (ns)
     - 63.7
     - 64.2
     - 84.8
     - 43.9
   * - rx_cml swing (V) and rise at 600 MHz (ps)
     - 0.358, 95.0
     - 0.377, 86.4
     - 0.351, 83.2
     - 0.460, 95.2
   * - strobe shift for 20 mV at 50 MHz (ps pk-pk)
     - 5.82
     - 1.98
     - 3.56
     - 2.01
   * - near, last accepted offset (ps)
     - 20
     - 40
     - 50
     - 20
   * - cp_dc static mismatch over 0.3 to 0.9 V (%)
     - -4.4 to +0.8
     - -4.7 to +3.8
     - -6.5 to +2.6
     - -2.1 to +3.3
   * - vctl monitor hysteresis low / high (mV)
     - 8.2 / 4.9
     - 14.1 / 24.0
     - 10.7 / 13.1
     - 12.8 / 16.6

The strobe converter's 5.82 ps at slow and cold is over its 4.5 ps share of the supply-jitter
budget, and its sizing is unchanged from the first loop. Near accepts 20 ps and refuses 60 ps at
all four crossings.

Not yet measured
----------------

The rows and parts in ``signoff/pending`` are not measured or not met, each with its reason. They
include the spacing under mismatch, random jitter, the loop bandwidth, model agreement, the
interpolator over all 128 codes and the logic's OpenROAD flow. Only the delay line is drawn, so
every other block is simulated from its schematic with estimated wire loads between blocks.
