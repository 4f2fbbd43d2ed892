Design failures
===============

Each entry is a version that did not work, with its cause and the change that fixed it. Figures
are schematic and name the bench that gave them.

Bias
----

Current drawn while disabled
   With en low the pMOS gate was pulled to vdd, and the amplifier's input device then conducted
   in reverse into the amplifier tail and on into the nMOS mirror, so the block drew 56 uA. A foot
   switch now opens the mirror sources when en is low, and the disabled current fell to the 5 uA
   of the divider (``benches/bias_corners.sp``).

Slow enable
   The amplifier tail is mirrored from the reference gate, so after enable it started from a weak
   0.3/10 um start-up device while that gate slewed down from vdd, and enable took 134 ns at the
   typical corner. The start-up device is now 1/2 um, and enable takes 45 to 83 ns over the
   corners and crossings.

Swing reference following the ripple
   With a 2 pF bypass from vsw to vdd, vdd - vsw carried 0.26 % of the 50 MHz ripple because
   vmid and the divider tap are bypassed to vss. A 3.7 pF vsw bypass and 0.3 pF from the
   reference gate to vdd brought the ripple of (vdd - vsw) / I to 0.32 % at the typical corner.

Delay line
----------

Idle feedback pair with a floating source
   Gating the selector at its tail left the idle pair on s4 as a source follower, so stage 4 ran
   10 % faster than stage 3 (168 against 188 ps at the typical corner). A live dummy stage alone
   made s4 about 25 ps slower instead. The idle pair is now steered off at its gates, the dummy
   stage stays, open matching switches sit on s1 to s3, and cap_cmim loads even out the input
   and dummy nodes. These figures come from development decks of the line that are not kept.

pMOS loads too wide
   With 8 um loads the load gate sat near 0.6 V, the loads saturated at the low level, the stage
   swung only 0.18 V at 450 MHz and the delay hardly followed the tail current. The loads are now
   two 2 um halves, and band2 switches in the second half, so they stay in triode over the whole
   current range.

Fixed-rate input hid the range
   At band 0 the line measured 1110 ps with a 450 MHz input and 1371 ps with a 150 MHz input,
   because the swing shrinks when the input is faster than the line. The sweep in
   ``benches/dline_sweep.sp`` now runs every point at its own lock rate.

Load gate at the amplifier floor
   At the slow corner, band 7 and vctl 0.9 V, the load gate reached 0.09 V and the replica held
   0.69 V against a vsw of 0.76 V, so band 7 topped out at 584 MHz. The band2 load halves and
   wider amplifier output devices keep the load gate at 0.19 V, and the top of the range is now
   644 MHz at that corner.

Replica loop underdamped
   With 2 um mirror devices in the replica amplifier, the line delay rang by 1.5 % with an 8 ns
   period for 30 ns after a band step. A length of 1 um and a 0.94 pF bypass on the load gate
   settle it within 8 ns at the typical corner and 17 ns at the slow corner.

Fine range narrower than a band step
   With a fine gain of 0.68 per volt each band tuned only about 12 % either side of its vmid
   frequency, while adjacent bands sit 13 to 22 % apart. At 300 MHz and the typical corner only
   band 1 covered the reference, so any band step while locked railed vctl. Shorter degeneration
   resistors in the fine branches (40 and 56 um of rppd), a stronger rising branch and a smaller
   fixed share raised the tail-current gain to 1.35 to 1.44 per volt, and every band now spans at
   least 21.7 % up and 27.3 % down at every corner, with adjacent bands overlapping by 69 % or
   more.

Rising fine mirror out of headroom
   With a 6/1 um pMOS mirror the tail current at vctl = 0.9 V on the slow corner was only 1.29
   times its vmid value, because the diode's source-gate voltage at 1.14 V pushed the vctl device
   into triode above 0.8 V. An 8/0.5 um mirror of four fingers restored 1.33 to 1.35.

Sweep lost band 0 at the slow corner
   At band 0 and vctl = 0.3 V the first input of the sweep was far faster than the 153 MHz lock
   rate, stage 4 lost its swing and the bench printed no delay. The sweep now starts band 0 at
   250 MHz and repeats a run that loses an edge at a 1.5 times longer period.

Receiver
--------

Slow first cut
   The first receiver (200 uA with 2 kohm loads, then 480 uA with 830 ohm) rose in 98 ps,
   because each stage's edge was set by its input slope rather than its RC, and wider pairs made
   it worse. A 0.67 V first-stage swing that overdrives the second pair brought the 20 to 80 %
   rise to 84 ps at the typical corner (``benches/rx_cml.sp``).

Duty error under mismatch
   With a 6/0.13 um first pair the duty error reached 3.6 ps over eight mismatch seeds, because
   the kit's fixed length mismatch is large at 0.13 um. The first pair is now 16/0.26 um at
   280 uA, which gives 2.1 ps at most over the same seeds.

Converter
---------

Self-biased tail
   The shared tail's gate sat on the mirror diode node, which follows vdd, so the tail current
   moved with the ripple and the delay shift for 20 mV at 50 MHz was 12.5 ps at the typical
   corner. An rppd tail brought it to 3.0 ps (``benches/cml2cmos.sp``).

Weak output inverter
   A 0.5 um nMOS could not pull down two sampler clock pins and 10 fF. At the slow corner the
   fall delay was 210 to 260 ps, the duty error 3.3 to 7.9 % and the ripple shift 4.8 to
   5.4 ps. A 4/1.5 um inverter with two fingers and a 1 to 1.5 mirror gave 0.12 % and 3.85 ps.

CML first stage ahead of inverters
   An nMOS pair cannot pull its output below its tail node, so the inverter input stayed near
   its threshold, the delays were 190 to 240 ps and one sizing never toggled. The topology was
   replaced by the mirror-loaded amplifier.

Constant-gm tail
   A constant-gm tail gave delays of 235 to 378 ps and a ripple shift of 5.7 to 9.4 ps at the
   typical and slow corners. The supply sensitivity follows the total delay more than the tail
   current, so the converter was made faster instead.

Detector and pump
-----------------

Bulk on a series node
   The stacked pMOS of the flip-flop NOR gates had its bulk on the series node, so the detector
   drew 155 uA with rst high. The bulk is now tied to vdd.

Reset pulse of 368 ps
   A two-gate AND and the rst gate were driven from the heavily loaded outputs. One complex gate
   (stacked pMOS on both flip-flop states, a parallel rst pull-up) with internal copies kept off
   the pump load brought the reset pulse to 90 to 130 ps over the corners (``benches/pfd_cp.sp``).

Dummy switch opened before the vctl switch
   dnb switched one stage earlier than dn, so the sink drain collapsed before the vctl switch
   closed and then drew its charge from vctl, 8.8 fC a cycle at zero phase offset. Each dummy
   switch gate is now driven from its vctl switch gate through one inverter.

Overlap gating too slow
   NAND and NOR gating of the steering pulses could not follow 100 ps pulses, dnb never fell,
   and the dummy branch took most of the down current (14 fC a cycle at +100 ps). A single
   inverter replaced it.

Replica mismatch near the top of the vctl range
   The replica switches were full width while carrying a tenth of the current, and 15 uA
   amplifier tails left a 75 mV offset at vctl = 0.9 V, which gave about 9 % mismatch at the slow
   corner. Replica switches scaled to a tenth, 20 uA tails and 6 um pMOS switches brought the
   static mismatch within 4.6 % (``benches/cp_dc.sp``).

Pump current after the wider fine range
   The wider fine range doubled the line's delay gain (969, 613 and 442 ps/V at bands 1, 4 and
   6 against 458, 288 and 208), which would have doubled the loop bandwidth. The pump current
   was halved to 50 uA, with the replica branch at a fifth of the output branch.

Late lead decision
   The lead flip-flop's setup was longer than its clock delay, and clocking it from the dn
   output was too late because up had already been reset. A long-channel first clock inverter
   moved the decision point to between -10 and 0 ps.

Interpolator
------------

Output time constant shorter than a phase step
   Units of 8 uA into 3.1 kohm gave an output time constant shorter than the 208 ps between
   phases, so the steps bunched at the octant ends (0.53 LSB at code 1, typical corner, 600 MHz).
   Units of 4 uA into 6.2 kohm gave 0.46 LSB and cut the power from 0.18 to 0.10 mW
   (``benches/interp.sp``).

Stage-delay fit
---------------

Fixed delay taken up by the gate-resistance term
   To first order the multiplier of equation (15) adds a constant delay C R_g K, so a fixed delay
   in a bench cannot be told from gate resistance. On synthetic curves, offsets of 6 and 20 ps
   came back as R_g K of 352 and 436 ohm instead of 310 ohm. The fit keeps an offset term only
   when the rms error is above 0.5 % and the offset at least halves it, and the fitted R_g K is
   compared with the drawn gate resistance only under that condition.

Closed loop
-----------

Behavioural development decks did not start
   The behavioural line and pump of ``benches/behavioural`` used conditional expressions, and
   the operating point failed with a singular matrix at the line and at vctl. Smooth tanh
   blends replaced the conditionals.

Behavioural loop slower than the transistor loop
   The behavioural ring ran, but the behavioural DLL run (XSPICE detector and tanh stages with
   the kit buffers) was stopped after 17 minutes without finishing, while a 40-cycle run with
   every block on transistors took 70 s and was already converging. The blocks were therefore
   put into the loop all at once rather than one at a time, and no swap broke the loop.

Band step out of the new band's range
   The first loop bench stepped the band toward band 4 after lock. At 600 MHz and the typical
   corner the preset picked band 5, and band 4 reaches only about 520 MHz, so the stage-4 error
   settled at 40 ps with vctl at its limit, because the fine range of a band was narrower than a
   band step. The wider fine range of the line (see the delay line) puts every reference from
   300 to 600 MHz inside the preset band and the neighbour toward the middle of the band range
   at every corner.

Loop runs too long for CI
   A 396-cycle run at 300 MHz on transistors did not finish in 25 minutes. Six kit flip-flops on
   the converter outputs took a third of the run time, so kit inverters of the same pin
   capacitance now stand for them, and the run was cut to 72 cycles for lock, 64 to hold and
   120 after the band step. A lock later than 72 cycles is reported as no lock.
