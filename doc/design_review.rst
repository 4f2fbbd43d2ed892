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
