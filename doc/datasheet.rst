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

The logic's bias_en drives the top level's en. It is a cfg_clk register that follows CTRL.enable
and rises one cfg_clk cycle after the register block leaves reset, because clk_ref comes from the
receiver, whose tail current the bias supplies. While bias_en is low the logic's clk_ref, clk_core
and clk_line domains are held in reset, since their clocks stop with the bias, so writing
CTRL.enable low turns the bias off and clears lock without loss_of_lock, and writing it high starts
again from the bias wait. Once clk_ref runs, the logic holds the bias for 64 core cycles (clk_core
is clk_ref divided by 4) and checks the reference against cfg_clk: a count of clk_core cycles during 256 cfg_clk cycles must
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
side that frees it, and up whenever the phase-2 sample shows the line longer than a period. A
stuck lock at band 0 or band 7 before any band search restarts calibration as a band search,
because a line too slow to carry the reference gives the phase samplers no edge, and after a
search it sets cal_fail. The same holds for a stuck lock after a loss of lock. After lock, vctl outside the window sets a drift field, and the band is
re-centred only when CTRL.recentre is written. A watchdog on cfg_clk clears lock when clk_core
stops for 16 cfg_clk cycles, and sets loss_of_lock if the loop was locked and cal_fail if it was
not. After bias_en rises it allows 128 cfg_clk cycles for clk_core to start. A reference that
comes back restarts the calibration and clears the watchdog's cal_fail.

A phase lost in lock is flagged only after the loss filter's 64 core cycles and its
synchronisers, so lock falls first and loss_of_lock follows once cfg_clk has taken the event. In
the logic bench (``signoff sim`` of the logic bench on commit 7792537, the RTL around the edge
model at typical), a reference hop from 300 to 600 MHz dropped lock after 262 reference cycles
(437 ns) and raised loss_of_lock after 282 cycles (470 ns), while the stage-4 error ran from 334
to 830 ps. With near held low at 300 MHz lock fell after 263 cycles (877 ns) and loss_of_lock
rose after 270 cycles (900 ns). The strobe must therefore not be trusted for up to 282 reference
cycles after a phase is lost. A hop from 600 down to 300 MHz is followed by the model's band 5 with
vctl pulled to 0.121 V, below the window, which is reported as drift and not as a lost lock; lock
stayed up through the 39 cycles in which the error exceeded the near window. The model's line is
extrapolated below the lowest measured vctl of 0.25 V there, so that case is not a transistor
figure.

Band search sets the band bit by bit from the most significant, each trial 64 cycles in DLL mode
with vctl at vmid, the sign taken from the detector's lead output and a high phase-2 sample
counted as too long. An end band with the sign still pointing outward runs in closed loop, and
cal_fail follows only if vctl then leaves the window. Fixed-band mode skips the range check.

The three modes lock in the following worst cases, in reference cycles, from the sign-off run of
``.ci/run`` on a clean clone of commit f3d0b61. In the model bench (the RTL around the edge model
at each corner, 300 to 600 MHz) preset lock counts from the first cycle of the ring count and
search lock from the start of the search. The bias wait (64 core cycles) and the range check (256
cfg_clk cycles) come before both and are not counted. Fixed band counts from the vctl release in
the loop bench's settling run (behavioural line, every other block on transistors) at the band
that the preset gives. The preset figures assume a ring that starts with one edge. Where the band-7
line is longer than half a period, the ring closes with three edges, the count reads high and the
preset picks a band too low to lock, so lock comes only through stuck-lock steps and a band search
(review_DR-28 in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Mode
     - Source
     - Typical
     - Slow
     - Fast
   * - preset
     - model
     - 164
     - 168
     - 164
   * - band search
     - model
     - 283
     - 287
     - 283
   * - fixed band, 300 / 600 MHz
     - settling run
     - 68 / 68
     - 68 / 68
     - 68 / 68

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
       false_lock_seen, bit 4 reference lost, bit 5 drift low, bit 6 drift high, bit 7 preset
       missed (a stuck lock at an end band restarted the calibration as a band search), bits
       11:8 state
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
     - bias enable, active high, driven by the logic's bias_en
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

The logic connects to these ports by name: its bias_en drives en, its ring, band, preset, pfd_rst,
sela, selb and weight outputs drive ring, band2..band0, preset, rst, sela3..sela0, selb3..selb0 and
w15..w0, and the top level's clk_ref, clk_line, ph2, ph4, ph6, lead, near, vctl_low and vctl_high
drive the logic's inputs of the same names. Every clock of the logic except cfg_clk comes from the
top level and runs only while en is high, so cfg_clk must run from reset. With en low the top
level still draws about 2 mA, because the resistor tails of the converters and dummy stages do not
follow en, and the strobe outputs rest near 0.35 V (``disabled_state`` in ``signoff/pending``).

Figures
-------

Every figure in this section comes from the sign-off run of ``.ci/run`` on a clean clone of commit f3d0b61
(``signoff run`` on both configurations, side by side), except where a figure names another run.
Some figures name commits that are not in the project's history (083025e, 0a83020, 204b2d2,
4c433a8, 53b09da, 8e05593, b622840, e7a6bd4 and a few more). They were made on working trees of
earlier sessions whose commits did not land as such, and their changes came into the history with
commit 4cb9a07 or before it.
The delay line is the extracted netlist of its drawn layout in every bench that holds it, and every
other block is its schematic with estimated wire loads between blocks. The loop runs in two parts
at trtol 1 with a maximum step of T/100: lock_cycles comes from the settling run (a behavioural
line fitted to the bench's own gain deck, every other block on transistors, the RTL's timing
replayed in Icarus), and the static phase error, the period step and the power from transistor
runs near lock with the extracted line. Model figures come from the edge model fitted to block
benches at the same corner and closed around the RTL through cocotb. Random jitter is an estimate
from .noise and simulated sensitivities, because ngspice has no periodic noise analysis and its
devices are silent in transient. The logic's power is the loop bench's gate-level estimate priced
by the kit's typical Liberty on the flow's synthesised netlist. That run ended SIGNOFF PASS for the
drawn line's configuration and SIGNOFF OPEN for the whole design, with its three faults caught and
every missed row on the pending list.

.. results table: doc/figures.py

Generated by doc/figures.py from the sign-off run of .ci/run on a clean clone of commit f3d0b61.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - Typical
     - Slow
     - Fast
   * - lowest lock frequency over the vctl window (MHz)
     - extracted line
     - at most 300
     - 195.6
     - 155.9
     - 244.4
   * - highest lock frequency over the vctl window (MHz)
     - extracted line
     - at least 600
     - 839.1
     - 657.6
     - 1044.3
   * - least overlap of adjacent bands (%)
     - extracted line
     - at least 10
     - 47.3
     - 45.0
     - 48.7
   * - lock from preset, settling run, 300 / 600 MHz (cycles)
     - behavioural line
     - at most 200
     - 68 / 68
     - 68 / 68
     - 68 / 68
   * - static phase error of stage 4, 300 / 600 MHz (ps)
     - extracted line
     - at most 40
     - 9.647 / 12.978
     - 0.882 / refused
     - 22.715 / 7.183
   * - static phase error, 200 ps input edges, 300 MHz (ps)
     - extracted line
     - at most 40
     -
     - 1.65
     -
   * - period step settling to 10 %, transistors, 300 / 600 MHz (cycles)
     - extracted line
     - no row
     - 16.28 / 32.74
     - 15.33 / 34.41
     - 12.89 / 23.87
   * - period step settling to 10 %, model, 300 / 600 MHz (cycles)
     - model
     - no row
     - 18.18 / 37.28
     - 21.10 / 43.95
     - 13.86 / 26.84
   * - settling, model against transistors, 300 / 600 MHz (%)
     - model and extracted line
     - at most 20
     - 11.7 / 13.9
     - 37.6 / 27.7
     - 7.6 / 12.4
   * - error overshoot after the period step, 300 / 600 MHz (%)
     - extracted line
     - no row
     - 0.04 / 0.17
     - 2.19 / 1.84
     - 0.04 / 0.02
   * - detector gain near lock, transistors, 300 / 600 MHz (uA)
     - extracted line
     - no row
     - 148.4 / 170.1
     - 138.9 / none
     - 183.4 / 210.2
   * - detector gain at the model's lock point, 300 / 600 MHz (uA)
     - model deck
     - no row
     - 175.6 / 174.2
     - 145.4 / 139.8
     - 200.4 / 211.1
   * - power at 600 MHz with the logic, logic share (mW)
     - extracted line, Liberty estimate
     - at most 8
     - 6.37, 1.43
     -
     -
   * - strobe jitter, 20 mV at 50 MHz on vdd (ps pk-pk)
     - extracted line
     - at most 10
     - 7.41
     - 4.09
     - 7.15
   * - eight-phase spacing, 10 mismatch samples (ps)
     - extracted line
     - at most 15
     - 7.8 to 58.5, 8 of 10 over
     -
     -
   * - added random jitter, 1 to 300 MHz (ps rms)
     - noise bench, estimate
     - at most 4
     - 4.11
     - 3.97
     - 4.85
   * - loop correction bandwidth, worst (MHz)
     - model
     - at most 10
     - 5.50
     - 4.50
     - 6.95
   * - loop correction bandwidth of the period step, 300 / 600 MHz (MHz)
     - extracted line
     - at most 10
     - 4.53 / 4.84
     - 4.47 / 3.52
     - 7.89 / 7.72
   * - step figure at the same point (MHz)
     - model
     - no row
     - 5.82
     - 4.78
     - 7.75
   * - lowest correction bandwidth (MHz)
     - model
     - no row
     - 3.85
     - 2.91
     - 5.79
   * - line delay's equivalent time constant after a vctl step (ns)
     - model deck
     - no row
     - 4.197
     - 8.296
     - 2.604
   * - lock from preset, worst, from a ring started with one edge (cycles)
     - model
     - at most 200
     - 164
     - 168
     - 164
   * - lock by band search, worst (cycles)
     - model
     - at most 1000
     - 283
     - 287
     - 283
   * - preset band against search (bands)
     - model
     - at most 1
     - 1
     - 1
     - 1
   * - false locks, missed out-of-range references
     - model
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - near accepts 20 ps and refuses 60 ps
     - schematic
     - both
     - yes
     - yes
     - yes
   * - from reset at 600 MHz: left idle, bias wait ended, clk_ref runs
     - extracted line and RTL
     - 1, 1, 1
     - 1, 1, 1
     -
     -
   * - logic bench failures, unknown outputs after reset
     - RTL
     - 0
     - 0, 0
     -
     -
   * - cycles from a lost phase to loss_of_lock, worst
     - RTL and model
     - no row
     - 278
     -
     -

.. end of results table

The static phase error is refused at slow and 600 MHz: the early run's near output was low at one
comparison within 20 ps of the zero-charge error, which the line's lag behind vctl (DR-52) and the
near flip-flops' first reading after the release may explain; neither is examined.

The transistor period steps settle to 10 % in 12.9 to 34.4 cycles with at most 2.2 % of error
overshoot, and their correction bandwidth is 3.5 to 7.9 MHz. The model's step on the kept
parameters settles slower at every point, within 20 % at typical and fast and 27.7 / 37.6 % slower
at slow (600 / 300 MHz). At slow and 300 MHz the model's delay gain is 905 ps/V against 1004 ps/V
in the gain deck, and the loop's pump puts about 14 % more charge on vctl per ps of detector error
than the charge deck with the same detector edges and pulse widths, whose cause is not found (the
design failures, 'Model step short of gain at the slow corner'). The charge table behind the
detector's converters gives a detector gain of 135 to 215 uA near lock, and the model's correction
bandwidth is 4.5 to 6.9 MHz, with the lowest point 2.9 MHz at slow.

In the same run the logic fault gave failing cases of the logic bench, and the circuit fault (the
coarse DAC's band-2 segment cut in the schematic and the layout) failed range_low of the dline
bench, so both were caught.

Each block's share of the random-jitter estimate at 300 and 600 MHz is plotted in
``plots/noise_by_source.png`` (``plots/noise_by_source.py`` on the noise bench's logs of the same
run). It is an estimate from .noise and simulated sensitivities. The delay line gives most of it at
every corner, 3.70 to 4.73 ps of the 3.97 to 4.85 ps at 300 MHz, and the interpolator the next
largest share.

Bench wall times in the same run, with each configuration's signoff running up to eight benches
at once on eight cores. The loop, model, supply, interp and logic benches run two to five
processes each and the flow two threads, so the machine's load average reached about 18 and a
bench's wall time is up to twice its CPU time:

.. wall-time table: doc/figures.py

Generated by doc/figures.py from the sign-off run of .ci/run on a clean clone of commit f3d0b61.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time
   * - ``dline``
     - 3
     - 8.8 to 9.3 min
   * - ``flow``
     - 1
     - 23.0 min
   * - ``interp``
     - 6
     - 11.6 to 19.4 min
   * - ``logic``
     - 1
     - 4.1 min
   * - ``loop``
     - 6
     - fast 300 37.7, fast 600 27.9, slow 300 25.9, slow 600 21.5, typical 300 29.0, typical 600 22.8 min
   * - ``model``
     - 3
     - 36.1 to 39.4 min
   * - ``noise``
     - 3
     - 9.9 to 10.8 min
   * - ``pfd_near``
     - 3
     - 4.3 to 4.8 min
   * - ``spacing``
     - 10
     - 1.9 to 4.3 min
   * - ``startup``
     - 1
     - 24.4 min
   * - ``static``
     - 1
     - 9.0 min
   * - ``supply``
     - 3
     - 13.0 to 15.4 min

.. end of wall-time table

The whole of ``.ci/run`` took 92.4 minutes in the sign-off run of ``.ci/run`` on a clean clone of
commit f3d0b61, of which the specification check of the whole design took 81.2 and its faults 10.3,
with the drawn line's configuration signed off beside it (SIGNOFF PASS). That run is over the
plan's budget of 30 minutes with 40 at most, as the pending list gives under ci_budget. All three
faults of the whole design were caught: the logic fault failed cases of the logic bench, the coarse
DAC fault failed range_low of the dline bench, and the near-window fault failed near_refuse of the
pfd_near bench.

The CPU time of the two longest benches was read from their run folders in development runs on
commit b622840 (``signoff sim`` of the model bench at typical and of the loop bench at typical
and 600 MHz, on a machine running at most five other processes), with ngspice's rusage for the
loop's transient decks:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Notes
   * - model, six charge decks
     - 12.4 min
     - 17,252 time points and 53,332 iterations at 600 MHz and 0.4 V, 83 of its 92 s in device load
   * - model, line, rate and grid decks
     - 9.9 min
     - KLU
   * - model, detector, tails, ring, sampler, window, vctl and lag decks
     - 4.8 min
     -
   * - model, noise decks at 300 and 600 MHz
     - 5.0 min
     - 62 % of each in its three transients, 8 s for each of its seven noise runs
   * - model, cocotb cases and correction bandwidth
     - 3.5 min
     - two cocotb runs of 50 s and the bench's own Python
   * - model bench in all
     - 35.6 min
     - 10.3 min of wall time, four decks at once
   * - loop, ring count and gain deck
     - 2.1 min
     - ahead of every other run
   * - loop, two near-lock runs
     - 2.6 min
     - 3,325 time points each, 66 of 75 s in device load
   * - loop, period step
     - 4.6 min
     - 11,896 time points, 248 of 276 s in device load
   * - loop, two fits of the behavioural line and the settling run
     - 6.9 min
     - 20,320 time points in the settling run, default solver
   * - loop, logic power
     - 2.2 min
     - synthesis, gate-level run and OpenSTA, at typical and 600 MHz only
   * - loop bench in all
     - 18.4 min
     - 9.1 min of wall time, three runs at once at most

Device evaluation of the kit's transistors takes about 90 % of every transistor deck, so the time
of a deck follows its time points. Six loop points and three model corners therefore ask about
110 and 107 CPU-minutes, and with the supply, spacing, line and logic benches the models
configuration asks about 300 CPU-minutes, against the 240 of the plan's budget.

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
period-step runs, the static bench, the whole loop of ``make loop``, the spacing bench and the
supply bench. At typical the supply bench gave 10.138 ps at that step against 10.084 ps at 200
steps a cycle, with two thirds of the time points (``signoff sim`` of the supply bench on the tree
of commit 4a600d2 without its KLU line, against the sign-off run of ``.ci/run`` on a clean clone of
commit 0f124c3). The frequency
figures (the ring count, the gain deck, the dline and line benches) stay at 50 steps a cycle. The
transistor decks without the logic's bridges use KLU, which gave the same time points and edges
within 1e-6 ps in a near-lock run at slow and 600 MHz and took 10 % less time. The settling run
keeps the default solver, because its behavioural line left KLU a singular matrix at the operating
point at four of the six corners and rates. The transient decks of the line alone (the loop bench's
gain deck and the model's line, rate, ring and lag decks) use KLU too: at typical
it gave the same delays and pump currents to the printed digit in about 40 % less time (development
runs of the model's first grid deck and of the gain deck at 600 MHz on commit 8e05593). The noise
deck keeps the default solver, because with KLU its noise runs wrote no spectra, and so does the
dline bench, where KLU found no operating point for the line with the coarse DAC fault planted.

The model's charge table is taken on the detector and pump behind the detector's two
converters, which replay one period of the line's input and stage-4 waveforms at lock at each rate
(``benches/model_edges.sp``, the band and vctl found on the corner's line within 2 % of half the
period), with the feedback pair taking each error in turn in one transient for each rate and pump
level. Its maximum step is 6.67 ps at both rates. Halving it moved no charge by more than 0.071 fC
at slow, 300 MHz and vctl 0.6 V (development runs of the deck of commit 5f79b68 on the waveforms
of a near-lock run of the loop at 6.67 and 3.33 ps); on the
earlier deck driven through kit inverters it moved no charge by more than 0.09 fC at 600 MHz and
0.103 fC at 300 MHz at typical and vctl 0.6 V. Reversing the order of the errors moved the charges
within 40 ps of zero by under 0.05 fC, and those at 60, 120 and 300 ps by up to 0.15, 0.38 and
0.66 fC, because the pump remembers a long pulse for several cycles; an error after a jump is
therefore held for four comparisons. The deck of the line's delay lag steps vctl by 10 mV at
band 4 and runs at 50 steps a cycle, which moved the fitted time constant by 0.3 % and each
cycle's delay by under 0.82 ps against 100 steps a cycle at slow and fast.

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
3. The period step runs on transistors from the zero-charge vctl, 24 cycles (about 20 after the
   detector's release) and then 112 cycles of a 5 % longer or shorter period toward vmid, and
   prints its settling to 10 % and the overshoot of the error and of vctl against the level of the
   last 48 cycles. It also prints the loop's correction bandwidth as the model defines it: the
   stage-4 errors from their largest deviation, normalised to that level, give the error transfer
   (1 - z^-1) R(z) from a disturbance of the line's delay, and step_bandwidth_mhz is the frequency
   at which it reaches 1/sqrt(2) of its value at half the reference rate. The project's
   step_bandwidth row holds it at 10 MHz at every corner and rate, beside the specification's
   bandwidth row on the model. The model makes the same step at the same band and rate on the
   parameters that the model bench measured at the corner, which ``model/corners`` keeps (``make
   model-corners`` writes them). In every sign-off run the model bench measures them again and
   prints the largest change of each band's delay at the window ends and vmid, the line's memory
   of the rate, the detector gain at each pump vctl and rate, the pump currents and reset pulse,
   the loop capacitance, the vctl window's ends and vmid and the line's lag, which the project's
   kept_model_parameters row holds within 2 %. settling_error_pct is the difference of the two
   settling times over the transistor one.
4. The logic's power at typical and 600 MHz (``benches/logic/power.py``) is an estimate: the
   synthesised netlist runs in Icarus without delays from reset to lock, with the inputs of the
   locked loop (near high, ph2 low and ph6 high at each rising edge of clk_line, the monitors
   low), and OpenSTA prices the activity of 256 reference cycles, 64 cycles after lock, with the
   kit's typical Liberty at pin loads, with no wires, no clock tree and no glitches. It replaced
   a transistor run of the same netlist on the kit's cells, which took about 12 CPU-minutes for six
   reference cycles right after reset. In that same window the Liberty figure is 1.62 mW against
   the transistor run's 0.533 mW (development runs on the RTL of commit 0a83020). Neither holds a
   clock tree: in the synthesised netlist single and2_1 cells drive the clock pins of 173 and 84
   flops, and the transistor deck fed each clock input through one buf_1, so neither figure is a
   transistor figure of the built logic. The specification states power on transistors, so the
   logic's share stays an estimate in signoff/pending until the flow's clock tree is built.

``make loop`` runs the whole top level on transistors from reset with the RTL through d_cosim
(``signoff sim signoff/levee_strobe.toml whole_loop``, trtol 1 with a maximum step of T/100). The
logic runs on the top level's clk_ref from reset, and its bias_en drives en through a kit buffer.
The band is not the logic's own. A separate ring run at band 4 with vctl at vmid gives the ratio
to the reference, the preset table turns it into a band, and the logic is written into fixed-band
mode at that band, so its ring count and preset do not run. After the bias wait the detector and
vctl are released at that band, and 170 cycles later the reference period steps by 5 %.

At typical and 600 MHz on the working copy after commit 3e714e8 the ring ratio was 0.4889 and the
band 5. The release came about 0.5 us after en rose, before the line's fixed-share filter had
settled (about 1 us), so the stage-4 error was still about 350 ps at the release, vctl ran up to
1.10 V, above the window, and was back at 0.85 V at the step, and the bench refused its lock and
step figures because vctl left the window. The analog power after the release was 4.96 mW, and
6.36 mW with the logic's estimate. In fixed-band mode no range check follows the bias wait, so the
line's bias is not settled at the release (``fixed_band_start`` in ``signoff/pending``). The run
took 86,145 time points (4,163 rejected) and about 42 minutes.

Before the logic drove en, the same target on the tree of commit eac0f37 (en tied high, so the
bias started settled from the operating point, and the logic on a clock of its own during the
bias wait) gave:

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
transistor step, because the model's block benches take about 22 CPU-minutes a corner and rate.

The start from reset is judged by the ``startup`` bench. It runs the whole top level on transistors
at 600 MHz from reset with every register at its reset value, the logic through d_cosim on the top
level's clk_ref and its bias_en driving en through sg13g2_buf_1, at 50 steps a cycle, for 64
reference cycles past the bias wait. The logic's state is read on STATUS. In a development run of
``signoff sim`` of the bench at typical on commit 7347037, en rose 36.1 ns after the start, clk_ref
gave its first full-swing edge at 59.0 ns, STATUS read BIAS from 106.0 ns and RANGE from 536.0 ns
(258 reference periods later), and clk_ref ended the run at 1.6667 ns with a swing of -0.014 to
1.208 V. The run took 27,319 time points and 9.5 minutes of analysis.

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

The window delay of each near flip-flop is now a small driver into the kit's rppd resistor
(7.2 kohm) and an nmos gate capacitor, in place of a long-channel inverter, so the window spreads
far less over process and temperature. In development runs of ``signoff sim`` on the working
tree after commit 4cb9a07, ``pfd_near`` gave windows of 42, 45 and 37 ps at typical, slow and fast
by a 1 ps search (40, 40 and 30 ps at the bench's 10 ps steps) and 37 to 44 ps at the four
crossings, where the long-channel delay gave 24 to 55 ps. ``pfd_cp`` and ``pfd_rst`` moved by under
0.15 ps in their pulses, zero and release delays, and the detector's power rose by 2.7 to 2.9 %
(318, 280 and 362 uW). The loop bench at fast and 600 MHz, whose static phase error the near
checks had refused, then gave 6.849 ps with near high at every comparison after the first.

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
     - last accepted offset (ps), near_accept_20ps, near_refuse_60ps, RC window delay
     - 40, 1, 1
     - 40, 1, 1
     - 30, 1, 1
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

Strobe sweep and pin-to-strobe timing
-------------------------------------

The strobe sweep (``make strobe-sweep``, generated by ``benches/strobe_sweep.py``) gives the strobe
position, DNL and INL of all 128 codes at 300 and 600 MHz at every corner, on the extracted line
with the line forced to its lock point and every other block a schematic. The position is the
rising crossing of the CMOS strobe at vdd/2 after the rising crossing of the forwarded clock at the
receiver's pins, at trtol 1 with a maximum step of T/100. In its runs on the tree of commit 204b2d2
with the bench added, the pin-to-strobe delay at code 0 was:

.. list-table::
   :header-rows: 1

   * - Rate
     - Typical
     - Slow
     - Fast
   * - 300 MHz
     - 1075.7 ps
     - 1128.6 ps
     - 1047.3 ps
   * - 600 MHz
     - 761.0 ps
     - 829.2 ps
     - 719.2 ps

Each code then moves the strobe later by T/128 (26.0 ps at 300 MHz, 13.0 ps at 600 MHz) within its
DNL. The worst DNL was 0.424 to 0.705 LSB and the worst best-fit INL 0.715 to 1.098 LSB, so the
stretch limit of 0.5 LSB is met only at slow and 300 MHz. The worst step is always the step into
the first code of an octant, where the idle selector's tail floats and the strobe creeps by about
1 ps over four cycles. The bench therefore reads that code four cycles after the change, the
second code two and every other code one.

Stage-delay fit
---------------

The stage-delay fit report (``make fit-report``, generated by ``benches/fit_report.py``) gives the
stage delay of the extracted line against tail current and against swing at the three corners,
with the fit of equation (15) for each load half beside the points. In its run on commit 4c433a8
the fit with a fixed charge missed the points by at most 6.6 % (2.1 % rms), and equation (15)
alone by up to 15.5 %. For 2.5 times the tail current the line ran 1.78 to 1.86 times faster at
every corner, more sublinear than the rings of Docking and Sachdev, "An Analytical Equation for
the Oscillation Frequency of High-Frequency Ring Oscillators", section V, which gave about twice
the frequency, and the fit overstates that ratio by 6 to 8 %. The tuning curves with seven vctl
points a band come from the same runs.

Area
----

Only the delay line is drawn. The other analog blocks are estimated from their devices, each
transistor as its fingers at the kit's contacted gate pitch with its diffusion ends, each rppd
with its heads and each MIM capacitor with its edge, times the ratio of the drawn line's area to
its own device area as a routing factor. The logic's area comes from the flow.

.. block-area table: doc/block_area.py

Generated by doc/block_area.py. The routing factor 3.38 is the drawn line's area over its own device area.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Devices
     - Device area (um2)
     - Area of one (um2)
     - Source
   * - bias
     - 1
     - 30
     - 7,540
     - 25,500
     - estimate, device area times 3.38
   * - rx_cml
     - 1
     - 11
     - 233
     - 788
     - estimate, device area times 3.38
   * - delay_line
     - 1
     - 125
     - 4,638
     - 15,687
     - drawn layout
   * - pfd
     - 1
     - 207
     - 357
     - 1,207
     - estimate, device area times 3.38
   * - charge_pump
     - 1
     - 69
     - 3,113
     - 10,528
     - estimate, device area times 3.38
   * - vctl_monitor
     - 1
     - 30
     - 393
     - 1,329
     - estimate, device area times 3.38
   * - interp
     - 1
     - 107
     - 399
     - 1,349
     - estimate, device area times 3.38
   * - cml2cmos
     - 7
     - 13
     - 40
     - 137
     - estimate, device area times 3.38
   * - cml2cmos_strobe
     - 1
     - 14
     - 82
     - 276
     - estimate, device area times 3.38
   * - cml_dummy
     - 4
     - 11
     - 52
     - 177
     - estimate, device area times 3.38
   * - analog blocks in all
     - 
     - 
     - 
     - 58,329
     - estimate

.. end of block-area table

The logic, routed by the kit's OpenROAD flow (``signoff sim`` of the flow bench, in a development
run on the working tree after commit 4cb9a07), holds 3,431 cells with 53,017 um2 of cell area in a
core of 121,860 um2 at 40 % utilisation. It meets setup with +0.020 ns at the slow corner and
+0.554 ns at fast, and hold with +0.173 and +0.063 ns, with no DRC or antenna violation. The thin
setup margin is on the path from the WINDOW register through the preset table to the band output,
which the constraints bound by one core period.

The logic's power in lock at typical and 600 MHz is priced by OpenSTA with the kit's typical
Liberty on the activity of a zero-delay gate-level run in Icarus, so it is an estimate without
glitches. The power row uses the netlist of the flow's synthesis (slang and ABC at a 1667 ps
target, about 3,230 cells and no clock tree), which gave 1.347 mW in a development run of the loop
bench's logic power. The routed netlist of the flow bench, with its clock tree and the wires of its
SPEF, gives 2.215 mW in the run above. That is the better estimate of the built logic, and with it
the power row's total would rise by about 0.9 mW, still inside 8 mW. The flow's own vectorless
figure of 9.9 mW at the slow corner, with OpenSTA's default activity, is not used.

Crossings
---------

``make crossings`` runs the short block benches at slow and cold (ss, 1.14 V, -40 C, wcs
passives), fast and hot at low supply (ff, 1.14 V, 125 C, bcs), and with the passives against the
transistors (ss at 1.14 V and 125 C with bcs passives, ff at 1.26 V and -40 C with wcs passives).
The figures are from development runs of those benches on the tree of commit 510957e. The delay
line and the interpolator were added to the target later and are given in the next section.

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

Delay line and interpolator at the crossings
--------------------------------------------

The ``line`` bench simulates the extracted delay line (capacitance only), loaded as at the top
level, with the bias, receiver, converters and interpolator as schematics. It finds the lock rate
of every band at the top of the vctl window (2 vdd/3). The ``interp_codes`` bench simulates the
interpolator, the strobe converter and the bias as schematics, driven by eight phases at 600 MHz
from sources behind 2 kohm, and steps codes 0 to 20 and 60 to 68. The ``dline`` bench, the
product's range bench on the extracted line, adds the bottom of the range and the band overlap. The
figures are from development runs of ``make crossings`` on the working tree after commit 4cb9a07,
in which only these three benches were run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Slow, cold
     - Fast, hot, 1.14 V
     - Slow, bcs
     - Fast, wcs
   * - highest lock frequency, band 7 at 2 vdd/3 (MHz)
     - extracted line
     - 769.9
     - 812.1
     - 710.7
     - 957.8
   * - band 0 at 2 vdd/3 (MHz)
     - extracted line
     - 254.5
     - 277.3
     - 243.0
     - 326.1
   * - lowest lock frequency, dline bench (MHz, at most 300)
     - extracted line
     - 170.1
     - 200.5
     - 172.7
     - 221.4
   * - highest lock frequency, dline bench (MHz, at least 600)
     - extracted line
     - 767.0
     - 812.0
     - 710.9
     - 957.7
   * - band overlap, dline bench (%, at least 10)
     - extracted line
     - 43.8
     - 46.8
     - 43.4
     - 50.4
   * - interp worst DNL over the 30 codes, 600 MHz (LSB)
     - schematic
     - 0.38
     - 0.62
     - 0.46
     - 0.44
   * - interp strobe shift from code 0 to code 16 (ps, T/8 is 208.3)
     - schematic
     - 209.1
     - 212.8
     - 210.6
     - 211.1
   * - interp power (mW)
     - schematic
     - 0.083
     - 0.100
     - 0.096
     - 0.108

Every band locks at all four crossings, and the highest lock frequency stays above the 600 MHz of
the line bench's row and inside the span of the normal corners (657.6 MHz slow to 1044.3 MHz fast
in the dline bench). The dline bench gives a range of 170 to 958 MHz over the crossings, so the
300 to 600 MHz range and the band overlap hold at all four. The interpolator
is monotonic over the 30 codes at every crossing. Its worst step, 0.62 LSB at fast and hot on
code 1 (and 0.62 LSB on code 65), is the first step of an octant, as at the normal corners
(0.40 to 0.51 LSB), and is over the 0.5 LSB of the stretch DNL row, which gates nothing.

Not yet measured
----------------

The rows and parts in ``signoff/pending`` are not measured or not met, each with its reason. They
include the spacing under mismatch, the strobe's supply jitter at typical, random jitter, the
static phase error at 600 MHz at slow and fast, model agreement, the interpolator over all 128
codes, the logic's OpenROAD flow and the CI time. Only the delay line is drawn, so
every other block is simulated from its schematic with estimated wire loads between blocks.
