Design review
=============

The plan was reviewed against the requirements before any circuit was drawn. Each finding below
is a failing case worked through the plan, the change made to the plan, and the bench, test or
run that covers it. A finding whose test belongs to a part not yet built names that part, and
the part's row stays in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A settled first-order loop holds the phase-4 sample on one side for ever, because the
       sampler's decision point sits 34 to 191 ps before its clock. Lock is never flagged,
       stuck lock restarts calibration, and the band search is biased by up to 1.6 bands.
     - high
     - Lock is the phase-2 and phase-6 pattern with the detector's near output for 16 core
       cycles. Stuck lock is near low for 256 cycles, phase 4 gives only the direction of the
       band step, and the search takes its sign from lead.
     - The logic bench and the model bench, which come with the logic. The pfd outputs lead
       and near exist and are exercised by ``benches/pfd_cp.sp``.
   * - DR-2
     - At slow and 600 MHz with a 3 MHz loop, 8 cycles before release, 95 of decay and 128 of
       qualification make 231 cycles.
     - high
     - 16 core cycles of qualification (167 cycles in all), and the model's lock count is the
       later of settling and the lock flag.
     - ``model.preset_lock_cycles``, which comes with the model. The transistor loop's
       ``lock_cycles`` counts settling only.
   * - DR-3
     - A constant-gm reference spreads the unit current from 0.66 to 1.63 of typical, which
       needs a band span of 3.15 where 15 % steps give 2.66.
     - high
     - The reference current is (vdd - vsw) / R of an rppd resistor, so the stage delay goes
       as R C.
     - ``benches/bias_corners.sp`` at the three corners and the two crossings, and the
       ``dline`` bench at every corner.
   * - DR-4
     - After the ring-to-DLL switch the detector still holds the last ring edge, and a line
       83 ps fast runs vctl to the rail within three cycles.
     - high
     - The detector has a reset input, held through power-up, ring mode and every band change
       and released on a falling edge of the line input two or more cycles after the switch.
     - The ``loop`` bench releases rst on a falling edge of the line input, and the rst test
       in ``benches/pfd_cp.sp``. The sweep of ring phases and detector states comes with the
       model.
   * - DR-5
     - The ring ratio measures the period in units of the line delay, so a 250 MHz reference
       with a slow line looks like 312 MHz and no failure is raised.
     - high
     - A range check counts clk_core against cfg_clk before either calibration, with FLOOR and
       CEIL registers.
     - ``model.range_misses`` and the logic bench, which come with the logic and the model.
   * - DR-6
     - Eight thresholds leave seven intervals for eight bands and two range limits, and a
       count over 256 reference cycles resolves only 2.8 to 4.2 % at 600 MHz.
     - medium
     - Seven band boundaries, the range in FLOOR and CEIL, and a reciprocal count.
     - ``rtl/preset_table.svh`` holds seven thresholds from ``model/preset.py``. The count and
       its bench come with the logic.
   * - DR-7
     - A stopped reference freezes clk_core, so lock stays high and cal_fail never rises.
     - medium
     - A watchdog in the cfg_clk domain, and asynchronous resets on every flip-flop that
       drives an analog block.
     - The logic bench and the Icarus reset test, which come with the logic.
   * - DR-8
     - A CODE write from 63 to 64 captured bit by bit can show 0 or 127 for one core cycle.
     - medium
     - A request and acknowledge handshake for CODE, and toggles for self-clearing fields.
     - The logic bench, which comes with the logic.
   * - DR-9
     - Converters on s2 and s4 only add about 6 fF there, and the spacing alternates by 13 ps.
     - high
     - Every stage output carries two converter inputs, used or dummy, and the detector and
       clk_line have converters of their own.
     - ``analog/levee_strobe.spice`` gives every stage output the same load. The ``loop`` bench
       prints ``spacing_systematic_ps``, the spacing error of the eight phases over the 64 held
       cycles without mismatch, given in the datasheet at the typical corner.
   * - DR-10
     - Input pairs of 0.57 um2 give a 7.3 mV pair offset and a spacing error of 15 to 22 ps
       rms at 600 MHz.
     - high
     - Input pairs of at least 4 um2 each, and a duty servo on the selector if the spacing
       bench still misses.
     - The line's pairs are 16/0.26 um, 4.16 um2 a device, which gives 1.91 mV of threshold
       sigma a device and 2.70 mV a pair at 3.9 mV um (worked from the sizes, not simulated).
       The spacing bench with 10 mismatch samples is pending.
   * - DR-11
     - A converter driving 100 fF of wire through two inverters changes its delay by 4.3 ps at
       typical and 6.2 ps at slow for 20 mV of supply.
     - high
     - The strobe travels as CML to the lane and is converted beside the samplers.
     - The ``cml2cmos`` bench prints the strobe shift for a 20 mV 50 MHz ripple (2.69, 3.85 and
       1.86 ps pk-pk at the typical, slow and fast corners, 600 MHz, with two sampler clock pins
       and 10 fF). The supply bench on the whole loop is pending.
   * - DR-12
     - A phase step at the input passes through a DLL and is seen by one comparison, so a
       model with twice the true gain still agrees.
     - medium
     - The step is a band step made inside the loop while locked.
     - The ``loop`` bench makes the band step and prints its settling time. The comparison
       with the model comes with the model.
   * - DR-13
     - Fifteen long transistor runs of about 815 cycles each take two waves on 8 cores, over
       35 minutes.
     - medium
     - The transistor loop starts in DLL mode from the preset band after a short ring-mode
       run, the 256-cycle windows run in cocotb, and every bench sets minutes.
     - The wall time of each bench in the sign-off run is recorded in the datasheet. The transistor
       loop runs about 270 reference cycles after a short ring run, and kit inverters stand for the
       flip-flop pins.
   * - DR-14
     - The random-jitter allocations total 2.4 ps at 600 MHz but about 4.3 ps at 300 MHz.
     - medium
     - The budget is stated at 300 MHz, and the model prints the worse rate.
     - ``model.rj_ps_rms``, which comes with the model.
   * - DR-15
     - A few hundred flip-flops on clk_core draw 1.3 to 2.2 mW against 0.8 mW allocated.
     - low
     - Calibration counters are clock-gated once locked, and the logic is allocated 1.2 mW.
     - The power row, which adds the logic's power once it is synthesised.

Second review, after the first loop
-----------------------------------

The plan was read again against the requirements after the first transistor loop. Each case
below was worked by hand against the first loop's figures, the plan was changed as stated, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - With a 250 ps near window, a line held at the top of its fine range and 100 ps long
       gives a 200 ps up pulse, keeps near high and the right phase pattern, and is flagged as
       locked with 2.5 times the static-phase-error limit.
     - high
     - A vctl monitor marks the ends of the usable range (vdd/3 and 2 vdd/3). Lock is acquired
       only inside that window, and stuck lock is near low or vctl outside it for 256 cycles.
       near accepts 20 ps and refuses 60 ps.
     - The project's rows ``near_accept`` and ``near_refuse`` on ``pfd_near`` at every corner,
       the ``vctl_monitor`` bench, the logic bench's case with a vctl end held and near high, and
       the model bench's starts with residual errors of 40 to 170 ps at both window ends.
   * - DR-17
     - A schematic loop can pass the static-phase-error row while unequal routing of the p and n
       sides of the real line moves falling edges against rising ones.
     - high
     - The line and its replica bias are drawn, with a configuration of kind analog, and every
       bench that holds the line simulates the extracted netlist.
     - ``signoff/delay_line.toml`` (DRC, LVS, extraction and the ``line`` bench), and the layout
       key of the line in ``signoff/levee_strobe.toml``, so that every row of that configuration
       whose bench holds the line is judged on the extracted netlist. Both ran in the sign-off
       run of ``.ci/run`` on a clean clone of commit 22b8a0d.
   * - DR-18
     - A stage pole near 265 MHz leaves 46 % of its noise power above 300 MHz. Integrating only
       up to 300 MHz prints about 3.1 ps for a true 5.0 ps.
     - high
     - Each block's noise is integrated over its whole bandwidth, folded at the edge rate into
       0 to f_ref/2, shaped by the loop for the line's slow part, then limited to 1 to 300 MHz.
     - ``tests/test_noise.py`` folds white noise through a known pole against its exact sampled
       spectrum. ``model.rj_ps_rms`` at every corner.
   * - DR-19
     - A band search that ends at band 7 with the sign at vmid still pointing up sets cal_fail,
       although a line 6 % slow still reaches 600 MHz with 1.4 % of fine control.
     - high
     - An end band with an outward sign runs in closed loop, and cal_fail is set only if vctl
       then leaves the window.
     - The logic bench's end-band cases at 300 and 600 MHz, and the model bench's calibrations
       with the line scaled by plus and minus 6 %, where any cal_fail inside the range counts.
   * - DR-20
     - At 600 MHz with the line short by T/8, a release of the detector reset from a logic
       flip-flop 700 ps after its clock falls between the feedback and reference edges, and the
       detector then pumps up for most of every cycle.
     - high
     - The release is retimed inside the detector by a transistor flip-flop clocked on a falling
       edge of ref.
     - ``benches/pfd_rst.sp`` releases rst at eight phases from both detector states and counts
       wrong first pairs (none at the three corners). The loop bench runs the RTL through
       d_cosim, so the release comes from the logic in its real sequence.
   * - DR-21
     - The first loop's band steps implied 1.7 MHz at slow and 300 MHz and 15 MHz at fast and
       600 MHz, outside the 3 to 8 MHz the lock budget and the 10 MHz limit allow.
     - high
     - The pump reference follows the line's fine control, so I_cp K_DL / C is flat across the
       window. The 15 MHz figure was a step into a band that could not reach the reference.
     - The loop bench's gain bench and ``bandwidth_mhz``, and ``model.bandwidth_mhz``. The model
       still prints 31 MHz, because the detector's charge near zero error is two to three times
       the pump current, so the row stays pending.
   * - DR-22
     - A count over 256 prescaled ring cycles takes 737 to 2,286 reference cycles, so the preset
       would lock later than the search.
     - high
     - The ring count runs over WINDOW reference cycles (64) through a divide-by-two prescaler,
       and lock from preset is counted from the start of the ring count.
     - ``model.preset_lock_cycles`` and ``model.preset_band_error`` at every corner.
   * - DR-23
     - With 8-bit registers the CEIL default of 388 reads 132, below FLOOR, and every reference
       fails the range check.
     - medium
     - Registers are 16 bits wide, one address each.
     - The logic bench's case that reads every default back, and its range checks at 300 and
       600 MHz.
   * - DR-24
     - The first loop's benches add up to about 244 CPU-minutes before the model, the logic
       and the extracted line, and the dline sweep's own 14-minute time-out fired on a loaded
       machine.
     - high
     - No bench sets a wall-clock time-out of its own, the dline bench runs seven points a
       band over the window in about 3 minutes a corner, and calibration runs in the model.
     - The bench wall times of the sign-off run, in the datasheet.
   * - DR-25
     - A band step on drift moves the strobe by 100 to 140 ps at 600 MHz for tens of cycles
       while the lanes run.
     - medium
     - After lock, vctl outside the window sets a drift field in STATUS. The band is re-centred
       only when CTRL.recentre is written.
     - The logic bench's drift cases through each window end, with and without recentre.

Review of the changes made while building
-----------------------------------------

The changes made to the plan while the logic, the model and the blocks were built (the ring flush
before the count, restart as a band search after a false lock, fixed-band mode without the range
check, the pump reference that follows the fine control, the two-flip-flop near window, the
converter split and the load-half fit with a fixed charge) were reviewed against the requirements
and the plan alone, by hand calculation. DR-29 and DR-32 are fixed; the others stay open in
``signoff/pending`` under their ids until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - At 600 MHz with the 3.05 MHz floor, a preset one band off and a 20 ps near window, the
       flush (4 cycles), the 92 cycles from the first ring cycle to the vctl release, about 47
       cycles of decay, 8 of synchronisers and 64 of qualification make 215 cycles, over 200.
     - high
     - Open. Preset is now released one core cycle after the detector, the detector is released
       with the preset band as the ring count ends, and the band-7 flush runs during the range
       check, which cuts the end of the range check to the vctl release from 96 to 87 cycles. The
       worked worst case is still 202 cycles (87, 47 of decay and 68 of qualification in the
       logic bench). Qualifying lock over 8 or 12 core
       cycles was tried and refused, because the unreachable_slow_line case then flags lock at a
       lock point only 26 mV beyond the window.
     - ``model.preset_lock_cycles`` at every corner with the preset forced one band off, and the
       logic bench case preset_release_cycles (at most 88 cycles from the end of the range check
       to the vctl release).
   * - DR-27
     - Near zero error the detector's charge rises two to three times faster than I_cp times the
       error, so the small-signal bandwidth at lock is 15 to 23 MHz at the fastest corner, and
       scaling I_cp down to fit puts the floor near 1.3 MHz and lock from preset near 266 cycles.
     - high
     - Open. Remove the extra gain near zero error first, then size I_cp against the measured
       slope at the lock point, and use a two-bit pump code with the band if the spread stays
       above about 2.5.
     - ``model.bandwidth_mhz`` from a small phase step in lock at every corner, rate, band and
       window end, and a short transistor run in lock with 5 and 60 ps steps.
   * - DR-28
     - The flush works only while the band-7 loop delay is under T/2. At slow and 600 MHz it is
       1020 to 1280 ps against 833 ps, so 22 to 54 % of closure phases leave two edges in the
       ring and the count reads about three times high above 390 to 490 MHz.
     - high
     - Open. Hold the line input static in the selector for one core cycle before the ring
       closes, and treat a count above the highest fundamental ratio as a harmonic ring.
     - A transistor ring-start run at slow and at slow and cold, at 420, 500 and 600 MHz, with
       the closure moved across one period in eight steps.
   * - DR-29
     - In fixed-band mode, which skips the range check, a false lock starts a band search. At
       fast and 620 MHz with BAND 0 the search reaches band 7, locks, and leaves cal_fail clear.
     - medium
     - Fixed. The mode is latched when a calibration starts, a fixed band is held on a false
       lock with false_lock_seen set, and a restart that searches runs the range check first.
     - Logic bench cases fixed_band_0_at_620 and fixed_band_7_at_290, and harmonic_start, which
       checks that a range check runs between the false lock and the search.
   * - DR-30
     - With the swing held at 0.4 V by the replica, the fixed charge Q and V_sw C are
       proportional columns of the fit, so (150 fF, 12 fC) and (180 fF, 0) give the same curve
       and the fitted capacitance says nothing.
     - medium
     - Open. Fit the junction term over a swing sweep instead of Q, or keep Q only with swing
       sweeps and report its correlation with C.
     - Synthetic curves with a known junction term and no Q at three swings, and a single-swing
       set that the fit must refuse as ill-conditioned.
   * - DR-31
     - The last accepted near offset is 20 ps at fast and 50 ps at slow, so accepting 20 ps has
       no margin at fast and refusing 60 ps has 10 ps at slow, and mismatch was not applied.
     - low
     - Open. Derive the window from a delay biased by the reference current so that it tracks
       R C, or widen it at fast.
     - The near bench in 2 ps steps at the corners, the crossings and the mismatch samples.
   * - DR-32
     - BAND and the state field reach the register clock bit by bit, so a read while BAND moves
       from 3 to 4 can return any value from 0 to 7.
     - low
     - Fixed. State and band cross as one word through a request and acknowledge handshake, so a
       read returns a value the core held. STATUS can then lag the core by one change when the
       reference stops (watchdog_in_lock reads state 7 where the core stopped in state 8).
     - Logic bench case band_state_reads (444 reads through a search and two recentres, 0 values
       never held). The same case on the bit-by-bit crossing returned 2 states never held.

Review of the third build
-------------------------

The changes of the third build were given to a reviewer that had no part in them, with the
requirements and the plan alone: the pump's preset steered at its two current sources, the wider
detector flip-flops, the band-7 flush during the range check, vctl released one core cycle after
the detector, the band step up whenever phase 2 shows the line longer than a period, the latched
mode with a fixed band held on a false lock, the handshake for state and band, the line loads of
twice the area, the filter capacitor on the line's nbias, and the model's charge table with the
loop bench's 5 % period step. The reviewer read and calculated by hand and simulated nothing. None
of these findings is fixed yet. Each stays open in ``signoff/pending`` under its id until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - The 1.4 pF filter on nbias, with the unit diodes' 1/gm, puts a pole of 30 MHz or more
       inside the loop, since nbias carries the fine control to every tail, and the replica swing
       loop adds another. The model's bandwidth and the loop transfer have only the pump
       capacitor's integrator, so phase margin and peaking near 9 to 11 MHz are not shown.
     - high
     - Open. Add the nbias and replica poles to the model's loop transfer and to its bandwidth,
       or move the filter onto the fixed share alone, outside the fine-control path.
     - ``model.bandwidth_mhz`` and the loop peaking from a model with the two poles, checked
       against a transistor phase step in lock at every corner.
   * - DR-34
     - With the detector released one core cycle before vctl and the flush inside the range
       check, a preset one band off at the lowest bandwidth still needs about 200 to 210 cycles
       from reset by hand calculation, and no bench forces that case at the floor.
     - high
     - Open, with DR-26. Shorten the wait from the end of the range check to the vctl release,
       or raise the bandwidth floor at the slow end.
     - ``model.preset_lock_cycles`` with the preset forced one band off at the bandwidth floor,
       and the logic bench case preset_release_cycles.
   * - DR-35
     - The model agreement now compares a 5 % step of the reference period toward vmid. A step
       that small stays in the detector's linear range and never reaches the pump's large-signal
       charge, so the row can pass while the model misses the band step and the lock transient.
     - medium
     - Open. Compare the model against the transistor lock transient from the preset as well as
       against the small step.
     - ``model_agreement`` on the lock transient at every corner.
   * - DR-36
     - The pump's up and down currents are matched at vmid. At the window ends the output
       devices leave saturation unequally, and the mismatch moves the locked phase by a part of
       the pulse width that grows toward the ends.
     - medium
     - Open. Measure the pump's net charge against vctl at the two window ends and corners, and
       keep the replica feedback's match over the window.
     - The pfd_cp bench at vctl of vdd/3 and 2 vdd/3 at every corner.
   * - DR-37
     - At slow the highest lock frequency is 712 MHz, 18.7 % above 600 MHz. Extraction adds
       wire capacitance on every stage node, and the plan gives the 80 fF node budget without a
       measured margin, so the drawn line may fall short of 600 MHz at slow.
     - high
     - The line is drawn with its stage outputs 3.3 um apart on two metal layers, which left 9.6
       to 9.8 fF of wiring on each output, and the range is judged on the extracted line.
     - ``range_high`` and ``line_range_high`` on the extracted line at slow, 658.7 MHz in the
       ``line`` bench of the sign-off run of ``.ci/run`` on a clean clone of commit 22b8a0d.
   * - DR-38
     - The random-jitter estimate shapes every source with one loop transfer. Sources at the
       line's input are passed through, but sources inside the loop (the pump, vctl and the
       fine-control mirrors) are low-pass shaped, so the estimate misplaces their share.
     - medium
     - Open. Give each source class its own transfer to the stage-4 edge.
     - A test of the estimate with a white source injected at the input and at vctl, each with a
       known transfer.
   * - DR-39
     - The latched mode and the state and band handshake cross between clk_core and cfg_clk, and
       both clock domains leave reset asynchronously. A reset released near a clock edge can
       leave the request and acknowledge out of step.
     - medium
     - Open. Release each domain's reset through its own synchroniser and start the handshake
       only after both are out of reset.
     - A logic bench case that releases the two resets at several offsets against the clocks.

Review of the drawn line's landing
----------------------------------

The landing of the drawn line was read against the requirements and the plan: the netlists of the
detector, pump, line and converters, the extracted line, the loop, supply, spacing and model
benches with their run folders from a clean-clone sign-off run, and the model's detector and noise
decks, some of them run again at finer steps. The findings below are the ones that the loop runs
at a converged step answer. DR-41, DR-43 to DR-46, DR-48, DR-49 and DR-52 concern the model's
detector gain, bandwidth and noise gain, the duty servos, the detector converters' offset and the
near window, and stay open in ``signoff/pending`` under their ids.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-40
     - At 50 steps a cycle the detector's 80 to 150 ps pulses get two to four points, and the
       charge of one comparison at typical is wrong by up to 0.8 fC at 600 MHz and 7.0 fC at
       300 MHz, with a sign that changes between neighbouring errors. The static phase error and
       the period-step settling of the transistor loop were taken at that step.
     - high
     - Every phase figure is taken at a step where halving it moves the figure by under 1 ps,
       and each bench names its step. The loop, settling, near-lock and spacing runs use trtol 1 with a
       maximum step of T/100, which moved the charge of one comparison by at most 0.11 fC and its
       zero by at most 0.05 ps against T/500 at both rates.
     - ``make convergence`` (the charge at T/50, T/100, T/250, T/500 and at trtol 1 and 0.5),
       recorded in the datasheet with the step of every bench, and the loop bench's static
       error at two steps.
   * - DR-42
     - The landing of the drawn line took 103.5 of the 120 minutes that CI allows. The loop ran
       45 to 51 minutes a corner and rate at 50 steps a cycle with the RTL through d_cosim, and a
       converged step would make it four times longer.
     - high
     - The loop runs in two parts as the specification allows: a settling run on a behavioural
       line with the RTL replayed, and transistor runs near lock. The supply run starts in lock.
       The CI budget is rebuilt from the profiled runs.
     - The CI time and every bench's wall time from the clean-clone run, in the datasheet.
   * - DR-47
     - The supply bench started the ripple 56 cycles after the release while lock took 68 to 80,
       and compared strobe edges cycle by cycle against a quiet run whose detector dithered
       differently. The strobe converter's rppd tail carried a current that followed its input
       common mode and so the supply.
     - high
     - The run starts in lock with the ripple from the start, and the strobe displacement is
       folded by ripple phase over five ripple periods against a quiet run at the same step.
       The strobe converter's tail is mirrored from the bias block.
     - ``supply.strobe_dj_ps`` at every corner, and the fold's tests with a known sine under
       cycle-by-cycle dither.
   * - DR-50
     - A detector flip-flop that comes up set gives a first pulse up to a period long. A loop
       started at the gain deck's zero-error point moves toward the static error from one side
       only, so its points never bracket zero charge.
     - high
     - rst is released through the detector's own retiming. Two runs start about 30 ps on
       either side of lock, and the static error is the zero of the net pump charge per cycle
       fitted over both. The duty servos that this finding also names are not built.
     - The loop bench's two transistor runs at every corner and rate, with the fit's residual
       printed and a refusal when the points do not bracket zero charge.
   * - DR-51
     - A behavioural line removes only the line's share of the device load, so a settling run
       with the RTL through d_cosim would still take over 20 minutes.
     - high
     - In fixed-band mode the logic acts on the analog blocks only through the detector's reset
       and the vctl release at the start. Both are driven at the RTL's own reference edges, and
       the RTL then runs in Icarus on the recorded near, lead, phase-sampler and vctl-monitor
       outputs for its lock flag. A run in which an output of the logic to the analog blocks
       changed after the release is refused.
     - The settling run at every corner and rate, the replay's tests, and the profile in the
       datasheet.

Review of the model's detector gain and bandwidth
-------------------------------------------------

The remaining findings of the landing review concern the model. DR-41, DR-43, DR-44, DR-49 and
DR-52 are answered by the model and logic benches below. DR-45, DR-46 and DR-48 need circuit work
that is not built yet, and each stays open in ``signoff/pending`` under its id with the part that
will cover it. DR-27 (the model's bandwidth above 10 MHz at every corner) rested on the charge table
taken at 50 steps a cycle. With the converged table and the correction bandwidth, development runs
of ``signoff sim`` of the model bench at every corner on commit 53b09da gave 5.92, 5.50 and 7.41 MHz
at typical, slow and fast, with the step figure within 18 % and the lowest point at 3.01 MHz, so
the pump code chosen with the band is not needed and DR-27 is closed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-41
     - bandwidth_mhz was the steepest slope of the charge table within 5 ps of lock, turned into
       a sampled first-order bandwidth. A step in the table or a coarse grid gives any gain.
     - high
     - bandwidth_mhz is the loop's correction bandwidth, the frequency at which the transfer from
       a sinusoidal disturbance of the line's delay (2 and 10 ps) to the stage-4 error falls to
       1/sqrt(2) of its value at half the reference rate, taken in the edge model at points where
       the loop itself settles at the window's ends and middle. The step figure
       -ln(1 - g) f_ref / (2 pi) from the decay of a 5 ps step is printed beside it, with a line
       saying whether the two agree within 20 %, and the old slope figure as
       bandwidth_slope_mhz.
     - ``model.bandwidth_mhz`` at every corner, and the tests of the correction bandwidth against
       a separate sampled-loop recursion in numpy at 300 and 600 MHz, with the line's memory on,
       and against a detector with a 2 fC charge step, where the two figures must disagree.
   * - DR-43
     - The charge points were set by ratios of the lock period, 16 to 32 ps apart at 300 MHz, and
       taken at 50 steps a cycle, and the 5 ps grid was interpolated between them.
     - high
     - The charge of one comparison is measured on the detector and pump alone, every 2.5 ps of
       detector error from -40 to +40 ps and at six wider points, at 300 and 600 MHz and at three
       vctl levels, in one transient for each rate and level at a converged step. The model
       interpolates the table in rate, and the converter skew comes from the line deck's paths.
     - The model bench's table and pump currents at every corner, and the tests of the table
       reader and of the interpolation in rate.
   * - DR-44
     - The current and pump parts of the random-jitter estimate took the line's gain along the
       lock curve, about 1.6 times the gain at a fixed reference rate at typical, and shaped with
       the table-slope loop gain.
     - medium
     - The estimate takes the line's delay gain with the reference rate held, and the loop gain
       of the converged table at that rate.
     - ``model.rj_ps_rms`` at every corner with its per-block breakdown, the test of the
       fixed-rate gain against the lock-curve gain, and the fold's tests on white noise of known
       level.
   * - DR-49
     - A reference that jumps from 300 to 600 MHz while locked leaves the lock flag up for about
       265 reference cycles, and the datasheet did not say so.
     - medium
     - The logic bench hops the reference while locked (300 to 600 and 600 to 300 MHz) and
       holds near low in lock at 300 MHz, and prints loss_of_lock_cycles. The datasheet gives
       the time from a lost phase to loss_of_lock. The loss filter is not yet chosen against the
       sampler noise that it must ride out.
     - ``logic.loss_of_lock_cycles`` and the cases hop_300_to_600, hop_600_to_300 and
       near_lost_300, with the tests of the cycle count.
   * - DR-52
     - The line's delay lags vctl through the replica loop and the nbias filter, most at the slow
       corner, and the model moved the delay with vctl at once.
     - high
     - A deck on the line alone steps vctl by 10 mV at band 4 and records the stage-4 delay of
       every cycle, and the model's line follows vctl through the fitted first-order lag. The
       response has a dead time and overshoots, so the time constant is an equivalent. The
       circuit fix (the slowest pole five times above the loop bandwidth) is not built.
     - ``model.delay_time_constant_ns`` at every corner, the reader's tests with known time
       constants, and the model test of the lagged step.
   * - DR-45
     - Pair offset grows along the line.
     - high
     - Duty servos on the selector and every stage, not built.
     - The spacing bench's 10 samples, once the servos are built.
   * - DR-46
     - The static phase error is never run under mismatch, and the detector converters' offset
       is about 17 ps rms.
     - high
     - Offset cancellation in the detector's converters and a fixed-seed mismatch run of the
       static phase error, not built.
     - That mismatch run, as a row of the project's own configuration.
   * - DR-48
     - The near window is the difference of two inverter delays that do not track the reset path,
       and at slow with bcs passives it accepts 50 ps.
     - medium
     - A window from matched delays that track the reset path, not built.
     - ``pfd_near`` at the crossings, once the window is redrawn.

Review of the kept model parameters and the logic's power
---------------------------------------------------------

The loop bench's model step now reads the parameters that the model bench measured at the same
corner, kept in ``model/corners``, and the logic's share of the power comes from a gate-level run
priced by the kit's Liberty. A reviewer who had no part in the change read the specification, the
plan, the diff and the new files, ran nothing, and did not read the rest of the loop bench, the
measurement module, the synthesis script, the RTL or any run folder. Its findings, R-1 to R-7,
and what was done about each:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The drift check held the band delays, detector gain and pump currents at vmid only, so a
       change of the line's gain K_DL or of the window ends passed it, and 5 % on each of two
       factors of the loop gain takes half of the agreement limit.
     - high
     - The check holds every band's delay at both window ends and vmid, the line's memory at two
       rate ratios, the detector gain at every pump vctl and both rates, every pump current, the
       loop capacitance and the lag, within 2 %.
     - The kept_model_parameters row at every corner, and the tests of a capacitance change, a
       pump change and a gain tilt about vmid that leaves vmid alone.
   * - R-2
     - The kept data named commit 0a83020, whose charge deck held a grid step for two comparisons,
       the tree check left out untracked files, ``make model-corners`` could pick up an old run,
       and nothing checked the supply.
     - medium
     - One comparison a grid step was taken back (R-7), so the decks of commit 0a83020 are those
       of the present tree and its kept data stand. The tree check takes untracked files under
       analog, benches, model, rtl and layout, the target clears its run folders first, and the
       loop bench refuses kept data for another supply.
     - ``make model-corners``, and the test of kept data at another supply.
   * - R-3
     - A drift failure stopped the model bench before its cases, noise and bandwidth runs, which
       blanked every model row and would count as catching any fault aimed at a model row.
     - medium
     - The bench prints every figure and the drift as corner_data_drift_pct, which only the
       project's kept_model_parameters row judges.
     - That row, and the faults' own rows.
   * - R-4
     - The pending reason of model_agreement said that the model's side was not measured.
     - medium
     - The reason now gives the figures of the loop bench at every corner and rate.
     - signoff/pending, from the sign-off run of ``.ci/run``.
   * - R-5
     - The specification states power on transistors, and the Liberty estimate (1.34 mW in lock)
       and the old transistor run (0.533 mW where the estimate gives 1.62 mW) differ by three
       times with no cause shown, and 1.34 mW is over the plan's 1.2 mW for the logic.
     - high
     - Neither holds a clock tree: single and2_1 cells drive 173 and 84 clock pins in the
       synthesised netlist, and the transistor deck fed each clock input through one buf_1. The
       logic's share is listed in signoff/pending as an estimate, with the overrun, until the
       flow's clock tree allows a transistor run. The cell-level comparison of ngspice and
       OpenSTA is not made.
     - The pending key power_logic.
   * - R-6
     - The logic power code had no known-answer test, and an OpenSTA that divides by the end time
       of the VCD would dilute a window recorded after lock.
     - medium
     - A test prices an inverter with 10 fF against C V^2 / 2 per transition, and the same window
       recorded 3.4 us late gives the same power with the installed OpenSTA. The bench refuses an
       OpenSTA log with a warning.
     - The tests of the logic power.
   * - R-7
     - One comparison held after a grid step was shown at typical and vctl 0.6 V only.
     - low, found high
     - The model bench at every corner with one hold moved the detector gain at vctl 0.8 V by
       15 % at typical and 9 % at slow against the kept parameters taken with two, so the second
       comparison is back.
     - The kept_model_parameters row, which holds the detector gain at every pump vctl.

Review of the end-band restart and the ring counter's retiming
--------------------------------------------------------------

Two changes of the logic were given to a reviewer that had no part in them, with the
specification, the plan and the two RTL changes. The sequencer now restarts calibration as a band
search when a stuck lock reaches band 0 or band 7 before any search has run, and the ring counter
takes the gate's second stage on the rising edge of clk_line and counts on falling prescaled edges
so that the routed logic meets setup at 600 MHz. The reviewer read the RTL and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E-1
     - The fallback from preset to band search sets no status bit, so a preset that failed ends
       in a lock found by search and BAND reads as if the preset had found it.
     - major
     - STATUS bit 7 (preset missed) is set by the fallback and cleared by a restart. The preset
       lock figure counts from the ring count as well, so a fallback in a preset case shows as a
       lock time of well over 1,000 cycles.
     - The logic bench: vctl_end_near_high needs bit 7 with cal_fail, and every calibration case
       needs it clear. The model bench's preset_lock_cycles.
   * - E-2
     - After a loss of lock, a stuck lock at an end band now starts a range check and a search
       where it set cal_fail before.
     - minor
     - Kept. After a loss of lock the stuck rule already steps the band, and a search that
       restores lock is preferred to a stop. The datasheet's operation section states it.
     - The logic bench's lost_at_end_band case, which holds near low and vctl_high after lock at
       600 MHz and needs at least three band-search trials after the stuck lock at band 7, STATUS
       bit 7 and cal_fail (3600 cycles in a development run on the working tree after commit
       4cb9a07).
   * - E-3
     - cal_fail comes about 2,000 reference cycles later at 600 MHz when a preset ends at an end
       band that cannot reach the reference.
     - minor
     - Accepted. A reference outside the range is still refused by the range check, whose cases
       are unchanged.
     - The logic bench's vctl_end_near_high case, which needs cal_fail within 8,000 cycles and
       at least three band-search trials after the stuck lock at band 7, and the model bench's
       outside cases.
   * - E-4
     - The new path must not loop.
     - note
     - searched clears only on a restart, so the fallback runs once a calibration, and the step
       limit then holds.
     - The logic bench's vctl_end_near_high case.
   * - E-5
     - The stuck direction is still wrong for a line too slow to give the samplers a pattern, so
       a preset at band 1 to 3 steps down band by band before the fallback, and the search's sign
       at band 4 at slow and 600 MHz, where the line is about 1.1 periods long, is not shown.
     - minor
     - Accepted, since the fallback bounds it. The model bench's new slow_start_600 case presets
       band 2 at 600 MHz. In development runs of the model bench's start cases on the kept
       parameters of each corner (working tree after commit 4cb9a07) it locked at band 7 after
       1528 cycles at slow, by way of the fallback, at band 5 after 956 cycles at typical and at
       band 4 after 680 cycles at fast. The harmonic start at slow locks at band 7 after 2172
       cycles.
     - The model bench's start cases (start_failures) and its search cases at 600 MHz.
   * - E-6
     - The plan's logic section does not describe the fallback.
     - minor
     - The datasheet's operation section describes it. The plan is not edited by the project.
     - This review.
   * - E-7
     - The old prescaler came to rest high after a count, so every count after the first since
       reset read one line cycle low (1.6 % of the ratio at a window of 64); the new counter
       gives the same count every time.
     - minor
     - Fixed by the retiming. The logic bench's recalibration cases moved by a few cycles
       (drift_low relock 116 to 108 cycles).
     - The logic bench's repeated_preset_count case, two preset calibrations without a reset at
       300, 375, 450, 525 and 600 MHz. In development runs of the logic bench on the working
       tree after commit 4cb9a07 it gave equal counts at every rate, and with the ring counter
       of that commit the second count was one low at 300 and 600 MHz (32 then 31, 16 then 15)
       and the case failed.
   * - E-8
     - Setup at 600 MHz rests on the gate copy loading only while prescaled is low, and in ring
       mode clk_line is the band-4 ring, which may be faster than the 600 MHz of the constraints.
     - minor
     - clk_prescaled is a generated clock in the flow's constraints, so the count flops are
       timed. The band-4 ring at vmid runs at 333.4 MHz at the fastest crossing (ff, 1.26 V,
       -40 C, in a development run of the dline bench by make crossings on the working tree
       after commit 4cb9a07), well under the 600 MHz of clk_line in the constraints.
     - The flow bench's setup and hold rows, and the dline bench's ring deck.
   * - E-9
     - The second synchroniser stage has half a line cycle to resolve, and a late decision moves
       the count by one.
     - note
     - Accepted, since the preset table's thresholds lie far more than one count apart.
     - No gate-level sweep of the gate against clk_line is run.

Review of the logic's bias enable
---------------------------------

The logic once raised bias_en on clk_core, which it divides from clk_ref, while clk_ref needs the
bias. The change that moves bias_en onto cfg_clk was given to a reviewer that had no part in it,
with the specification, the plan and the RTL change. The reviewer read the RTL, ran the logic in
Icarus, DC operating points of the top level with en low at the three corners, a start of the top
level at slow and 300 MHz, and the kit's flow on the changed tree and on its parent. The cocotb
benches, the model and the analog blocks beyond the bias, converters and top level were not read
or run for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - bias_en rose only on clk_core, which needs clk_ref, which needs the bias, so the logic
       never left IDLE.
     - high
     - bias_en follows CTRL.enable on cfg_clk, the other domains held in reset while low.
     - The startup and logic benches.
   * - B-2
     - The routed logic missed setup at slow by 0.118 ns on the band register, from WINDOW
       through the band table inside one core cycle, where its parent met by 0.020 ns.
     - high
     - The table's band is registered before the sequencer takes it, and the ring counter's
       enable no longer runs through its increment, which synthesis had folded together. The
       routed logic then met setup by 0.038 ns and hold by 0.061 ns (``signoff sim`` of the
       flow bench on the working copy after commit 70e9d32).
     - The flow bench's slack rows.
   * - B-3
     - The constraints still named the removed enable synchroniser and timed bias_en against
       clk_core, which made a hold repair on a path that does not exist.
     - minor
     - The synchroniser is gone from the constraints, bias_en is an output of cfg_clk, and its
       paths into the clk_ref and clk_line domains are bounded as rst_n's are.
     - The flow bench.
   * - B-4
     - With en low the top level still draws 1.43, 1.97 and 2.83 mA at slow, typical and fast,
       because the converters' and dummies' rppd tails ignore en, and the strobe rests at 0.35
       to 0.39 V, near the nMOS threshold.
     - major
     - Not fixed. An en-gated foot on those tails and a parked strobe latch are circuit work
       outside this change, and the datasheet states the disabled current.
     - ``disabled_state`` in ``signoff/pending``.
   * - B-5
     - A reference that arrives late left loss_of_lock set without any lock, and cal_fail high
       through the automatic restart.
     - minor
     - The watchdog sets loss_of_lock only when the loop was locked, and a returning reference
       clears its cal_fail with the restart.
     - The logic bench's watchdog_before_start case.
   * - B-6
     - The harness started clk_ref in the period that bias_en rose, so the watchdog's start
       allowance of 128 cfg_clk cycles could not be told from 16.
     - note
     - The harness starts clk_ref 100 ns after bias_en. With the allowance at 16 the preset_300
       and preset_600 cases then failed on cal_fail (development run on a copy of the working
       tree after commit 70e9d32).
     - The logic bench's calibration cases.
   * - B-7
     - RATIO was reset with the crossings, so it read 0 after every disable.
     - note
     - RATIO keeps its count while the bias is off.
     - Read in the RTL.

Loop bandwidth on transistors
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - The transistor step bandwidth was 10.26 and 10.19 MHz at fast, against the model's 7.41,
       because the replica capacitor added charge while vctl slewed.
     - high
     - Replica loop integrated onto vbp, eleven output units.
     - step_bandwidth row, cp_ramp bench.
   * - L-2
     - The model's step at slow and 300 MHz missed the transistors' by 60 % once its decks took
       the bias block's current.
     - medium
     - Charge decks behind the line-driven converters; residual at five vctl points.
     - model_agreement row.
