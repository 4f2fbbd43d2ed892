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

Stage outputs drawn at minimum pitch
   The first drawing of the line ran the p and n wires of every stage output side by side at
   minimum pitch (output columns on Metal3, gate lines on Metal2, links on Metal4). Its extraction
   gave 5.9 fF between s1p and s1n and 6.5 fF between linp and linn, which the differential swing
   doubles, and the extracted line reached only 606.6 MHz at the top of the slow corner's window
   against the 600 MHz of the line's row (``signoff sim signoff/delay_line.toml line --corner
   slow`` on that drawing, which was never committed). The outputs now leave each slice from the
   middle of the pair row 3.3 um apart, the p link runs on Metal4 and the n link on Metal5, and
   the feedback lines run above the top rail. The coupling fell to 0.6 to 1.2 fF, every stage
   output carries 9.6 to 9.8 fF of wiring against 14.7 to 16.1 fF, and the same bench reached
   664.2 MHz at the slow corner on commit 0da5cbb.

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

Stage 1 slow against the taps
   Stage 1 ran about 3.4 ps slow at typical and 4.3 ps at slow, because the selector swings
   246 mV against 192 mV at a stage output, and the MIM loads on the line input and the dummy
   stage moved 10 % with the passive corner while the tap loads are transistor gates. Removing
   the selector capacitor gave 0.82 ps of systematic spacing but sped c_pd up by 12 ps against
   c_fb, a selector tail cut to two thirds gave 6.4 ps, and one raised by a third gave 7.7 ps.
   A selector tail 9 % wider with nMOS gate loads (2/0.9 um on the selector, 8/1.3 um on the
   dummy stage) gives 0.99, 0.88 and 1.91 ps at the typical, slow and fast corners (``spacing``
   bench without mismatch, 600 MHz).

Stage duty skew under mismatch
   With fixed-seed mismatch at 600 MHz the eight-phase spacing error is 9.6 to 63.6 ps over ten
   samples, because each stage skews its rising against its falling edge by 14.3 ps rms. At the
   measured crossing slope of 0.68 mV/ps that is about 5 mV of offset a stage, against the
   2.7 mV that the input pairs alone give. This is not fixed. An ideal duty servo on the
   selector, estimated from the measured edges and not simulated, would still leave six of ten
   samples over 15 ps.

Load devices too small for mismatch
   With 2 um x 0.26 um pMOS loads, 10 fixed-seed samples at typical and 600 MHz spread 6.8 to
   75.2 ps. A dc offset analysis put only 0.65 mV of the 2.8 mV a stage on the loads, but in the
   transient the loads sit at the edge of saturation at the low level up to band 5, their current
   mismatch moves that level, and a tap's duty follows its cycle average, so they matter more than
   the dc figure shows. Duty error also grows about 1.24 times a stage, because the waveforms at
   600 MHz are close to sinusoidal and a stage's dc gain is above its gain at the clock. Loads at
   four times the area made the slow corner's top of range 654 MHz, and with the pairs doubled as
   well the line locked only in band 7. The loads are now 2.83 um x 0.37 um (twice the area at the
   same W/L), which left the spacing at 7.8 to 51.7 ps. Sizing alone cannot meet the spacing row
   within the range rows, and a duty loop on every tap is needed.

Input pairs at twice the area
   Ten fixed-seed samples at typical and 600 MHz on commit d948ec2 (``signoff sim
   signoff/levee_strobe.toml spacing --corner typical --samples 10``) gave 5.9 to 49.5 ps, 7 of 10
   over 15 ps, and the duty that each stage adds (its rising-edge error less its falling-edge
   error, less the same for the stage before) came out at about 10 ps rms at every stage, the
   first stage with the receiver and selector included. On a copy with every pair, the selector
   pairs and the replica input at 22.6 um x 0.37 um (twice the gate area at the same W/L), the
   same ten seeds gave 6.9 to 30.5 ps, 2 of 10 over; the duty at stage 4 fell to 0.59 to 0.64 of its
   value sample by sample, close to the 0.71 that pair offset alone predicts. The line then locked
   600 MHz in band 6 or 7 at typical, so the slow corner would lose the top of its range, and the
   change was not kept. All ten samples within 15 ps would need about eleven times the pair area
   of the product at the same slope, so sizing cannot meet the spacing row inside the range rows,
   and the duty loop on the taps stays the next step. This is the third recorded attempt at the
   spacing row.

Bias noise at every tail
   The thermal noise of the unit diodes, the fine-control mirrors and the fixed share reached every
   tail through nbias. A 2.8 pF cap_cmim on nbias put its pole at 18 to 20 MHz at the slow corner
   and lagged the delay's answer to vctl by 23 to 26 degrees at the loop's 7.4 MHz. It is now
   1.4 pF (poles 32 and 40 MHz at slow, 13 to 17 degrees), and xon0 and xon1 are 8 um, because the
   cap does not filter the band switches. The current path fell from 2.7 to 1.8 ps at typical.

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

Dummy loads as whole converters
   Twelve whole converters, four of them dummy loads on s1 and s3, drew 4.0 mW at typical and
   600 MHz. The dummies are now the converter's input amplifiers alone (``cml_dummy``), the strobe
   keeps its own converter (``cml2cmos_strobe``), and the logic and detector converters run at
   about 100 uA. A first tail of 0.5/4 um drew 130 to 145 uA a converter (2.15 mW in all), and
   0.5/7.5 um gives 1.58 mW for all converters and dummies.

Resistor tail in the strobe converter
   The strobe converter's rppd tail carried (Vcm - Vgs)/R, and its input common mode rides vdd,
   so the tail current followed a supply ripple. The tail is now a 15-finger nMOS mirrored from
   a 20 uA output of the bias block, which took the converter's shift for 20 mV at 50 MHz from
   2.69 to 1.77 ps at typical (``benches/cml2cmos.sp``) and the strobe jitter of the supply bench
   at typical from 10.56 to 10.08 ps (development runs on the extracted line at 200 steps a cycle).

Strobe falling edge on the supply ripple
   Behind the interpolator (code 0, 100 um of lane wire, 20 mV at 50 MHz on vdd) the strobe
   converter moved its falling edge by 3.17 ps at typical and 4.87 ps at slow and cold, and its
   rising edge by 0.97 and 1.86 ps. Both amplifier outputs follow vdd at both levels, while an
   inverter's threshold follows about half of it, so each edge moves by half the ripple over the
   amplifier slew (3.5 V/ns), in opposite directions. The inverter's own speed and the falling
   output leaving from vdd add to this on the falling edge and cancel part of it on the rising
   edge. A tail of 20 fingers (5.06 ps at slow and cold), 4 um input pairs (6.57 ps), an rppd
   preamplifier (4.64 ps), a chain of three inverters (10.0 ps) and inverters with a 10 to 20
   times stronger pMOS alone (6.2 to 9.1 ps) did not help, because the amplifier's slew is set by
   the slow lane edge (1.9 V/ns) and not by its current or load. A latch of two small inverters
   between out and outb now makes both outputs switch together, so the opposite shifts of the two
   amplifier outputs cancel, and a 6/0.6 um output inverter balances the rest. Behind the
   interpolator the converter's share, the larger of its two edges, is 0.87 to 3.03 ps over the
   three corners and four crossings, and ``benches/cml2cmos.sp`` gives 0.48 to 2.46 ps against 1.31 to 2.93 ps. The
   latch's crowbar current adds 38 uA at typical, and the lane-to-strobe delay grows by 37 ps
   on the rising and 118 ps on the falling edge. Development runs on the working copy after
   commit 1d9ceba.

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

Slow release retimer
   The first retimer released rst through two clock inverters, a slave gate, a nor and an
   inverter that drove eight reset inputs, 261 ps after the falling ref edge at typical, so a
   feedback edge 208 ps after that edge was missed. The slave now takes ref on its pMOS gate and
   drives the reset path directly, and the release comes 92 to 175 ps after the edge.

Near window loading the flip-flops
   Window flip-flops hung on ui and di slowed ui by 15 ps and collapsed the up pulse at the pump.
   The window now runs from copies of ui and di made from yu and yd. A long-channel delay
   inverter driving the transmission gates directly never flipped the master, so a sharp
   inverter pair follows it, and a delay inverter of 0.38 um gives a window of about 20 ps at
   fast and 50 ps at slow.

Unequal detector inputs
   The retimer's clock gates on ref with a rough dummy on fb skewed c_pd against c_fb by 2.5 ps.
   An exact copy of the retimer clocked by fb brings the skew to 0.001 ps.

Dummy switches driven from the detector's complements
   The detector's up and dnb inverters follow upb and dn by 60 to 80 ps, most of a 100 ps reset
   pulse, so the dummy and vctl switches conducted together. The pump now makes its own
   complements, which halves the zero-offset charge at typical.

Pump current into vmid during preset
   vmid jumped to 0.787 V at 5 ns and took about 1 us to recover, which moved vsw, the window
   references and the reference current under the loop. The d_cosim outputs are low at the
   operating point, so preset and rst were low and the pump ran free, and during the 8 preset
   cycles the detector's pulses went into vmid, a tap of the reference divider. The bench now
   ORs a power-on pulse into preset and rst, and the pump steers its current into the dummy while
   preset is high.

Gated pump inputs against the detector's drivers
   The gates added on upb and dn for the preset steering load the detector's output drivers more
   than they were sized for. The up and dn pulses grew to 133 and 117 ps at typical and 178 and
   150 ps at slow, and the zero of the net charge moved from about 5 ps to -21.0 and -26.7 ps
   (``pfd_cp`` bench). This is not fixed. The static phase error at slow and 300 MHz rose to
   36.1 ps in the loop bench.

Runt pulses through the gated pump
   Gates added at the pump's upb and dn inputs, for the preset steering, loaded the detector's
   drivers, and the pulses left their nodes before reaching the rail. The dn pulse fell from
   117 ps at the detector to 67 ps at the switch gate, and a runt loses more width the narrower it
   is, so the later pulse shrank as the error grew. The zero of net charge moved to -21 ps at
   typical and -26.7 ps at slow, the slow up pulse reached 178 ps, and the charge near zero rose
   three times faster than I_cp. The pump now steers preset at its two current sources, each
   switch gate has its own inverter buffer, and the detector's flip-flops, reset loop and drivers
   are wider, so every node reaches the rail. The zero is +0.3 to +2.8 ps, the pulses 81 to
   148 ps, and the slope near zero 1.39 to 1.58 times I_cp.

Primed reset stack
   With full-swing pulses 1.4 to 1.6 times I_cp remained near zero error. The later flip-flop's
   internal node drives a reset-stack device whose source the earlier one has already charged,
   so its fall meets the Miller charge of the rising reset and is slower, which narrows the later
   pulse over about 15 ps of error. A narrower stack device lowers this to 1.2 times, but the slow
   pulses then exceed 150 ps, so the stack stays a compromise.

Near output on the pulse-end node
   The near flip-flop's output nor, added so that its slave carries only its feedback, named its
   stacked pMOS node no1, which is also the stacked node of the nor that ends both pulses and
   clocks the near flip-flop. The two pull-up stacks were joined, so near could rise through the
   pulse-end nor's ui device and the pulse end through near's reset device. The read of the diff
   found it; the near nor's node is now nr1. The pfd_near bench at typical, slow and fast on the
   mended tree (``signoff sim signoff/levee_strobe.toml pfd_near``) gave the same windows as
   before, 30, 50 and 20 ps, accepting 20 ps and refusing 60 ps at each corner. In the
   clean-clone sign-off run of e02687e against that of 7a78d40, the static phase errors moved by
   1.1 ps or less, model agreement at typical and 600 MHz went from 17.6 to 1.9 % and slow and
   600 MHz gave a figure (38.0 %), and the model's stuck start at 450 MHz at the fast corner ended
   without a held lock (a listed miss).

Late release after the faster reset loop
   With the wider reset devices, fb leading by 312 ps at slow gave 8 wrong first pairs in the
   release bench, because the release edge had to discharge the wider stack drains and the first
   fb edge came before the precharge. A 2.4 um release device fixes it. Wider precharge devices
   also fixed it but added 9 ps to the slow pulses.

Reset path against the step at the crossover
   In the model bench's charge deck at typical and vctl 0.6 V, with the line driving the detector
   through its own converters, the charge per comparison falls by 2.6 fC between detector errors of
   -3.6 and -13.0 ps, where the two inputs change order (run of ``signoff sim
   signoff/levee_strobe.toml model --corner typical`` on commit d948ec2). This step is the
   detector gain of 297 uA against about 125 uA of pump current that sets the model's bandwidth.
   The same deck was run with the reset resistor four times as long (0.5 um x 2 um) and, on its
   own, with the four reset-stack pMOS at 2 um in place of 4 um. The step stayed, at 3.6 and
   4.2 fC, and in both variants the charge on either side of it strayed from a straight line by up
   to about 1 fC, so the step is not set by the reset width or the primed stack, and neither
   variant was kept.
   This is the third recorded attempt at the loop-bandwidth row, after the halved pump current and
   the full-swing pulses.

Coarse step in the charge bench
   pfd_cp with a 33 ps step limit scattered the charge per comparison by about 0.3 fC, which made
   the curve non-monotonic. The bench now runs at a period over 200.

Near window at the fast corner
   The window was the delay of a long-channel inverter and the clock inverters after it, less the
   data inverter's delay and the flip-flop's setup. All of these are gate delays, so the window
   followed the devices from 24 ps at fast to 55 ps at slow (33 ps at typical, 24 to 55 ps at the
   crossings, edges found to 1 ps by a bisecting copy of the pfd_near deck). A 20 ps error at fast
   was accepted by 4 ps, and in the loop at fast and 600 MHz near was low at comparisons within
   20 ps of the zero-charge error. The long-channel inverter is now a driver into 7.2 kohm of rppd
   and a 0.5 um x 0.4 um gate capacitor, followed by a wider sharpening inverter. The other inverters
   largely cancel the data delay and the setup, so the rc delay (26 to 32 ps) sets most of the
   window, which is 37 to 45 ps at typical, slow, fast and the four crossings (30 to 40 ps at
   pfd_near's 10 ps steps). An rc delay of about 47 ps, with a mim and then with a gate capacitor,
   clocked the flip-flops after the data pulse had ended, and near never rose at typical. The
   pulses, the zero of the net charge and the release did not move, the detector draws 2.8 to 2.9 %
   more, and the loop at fast and 600 MHz gave a static phase error of 6.849 ps with near high from
   the second comparison on (development runs of ``signoff sim`` on the working tree after commit
   4cb9a07).

Replica capacitor copied into the up current
   The replica loop's dominant pole was a 0.41 pF cap_cmim on rep. While vctl slewed, rep
   followed it on charge from the replica's own sources, and the up source, twelve replica units,
   delivered twelve times that mismatch during every up pulse. At the slow corner the up current
   moved by 10 to 16 % of the pump current at 3 mV/ns (``benches/cp_ramp.sp`` on that pump), and in the loop at
   fast and 600 MHz the charge per comparison rose at 458 uA within 8 ps of lock against 294 uA
   over 30 ps, while the charge table, taken with vctl held, gave 233 uA. The transistor period
   step's correction bandwidth was 10.19 MHz there and 10.26 MHz at 300 MHz (``signoff sim ...
   loop`` on commit 3fb0133). rep now carries parasitics only, and the amplifier integrates onto
   vbp (see the next two entries for the versions that did not work).

Replica buffer straight onto rep
   A unity-gain buffer of vctl drove rep directly and the amplifier, now integrating onto vbp,
   compared rep with vctl. The buffer's output resistance of a few kohm was then the only gain
   from the replica's mismatch to the amplifier, the loop gain was 18 dB at typical and vmid, and
   the static mismatch of the up and down currents was 3 to 12 % at typical and up to 36 % at
   fast (``benches/cp_dc.sp``). A 10 kohm rppd now sits between the buffer and rep, and the
   amplifier reads the mismatch across it.

Single mirror and fold in the integrating amplifier
   With rep tied to vctl through 20 kohm and the old amplifier's pairs (20 uA tails) feeding one
   p mirror and one n fold at vbp, the replica loop crossed 0 dB at 46 to 167 MHz with 36 to 72
   degrees of phase margin (36 to 42 at fast), and the fold's drain sat 0.2 V below vbp, which left
   a 4 to 6 mV offset and up to 0.5 uA of replica current flowing into vctl (development ac runs
   with the loop broken at the replica's gate). The tails are now 10 uA, each pair folds into both
   sides of the one mirror, so every load sits at vbp's level at balance, and vbp carries 0.38 pF
   to vdd. The loop crosses at 17 to 74 MHz with 67 to 89 degrees over the corners and 0.4 to
   0.8 V.

Twelve output units after the replica fix
   With the replica's lag gone and the output branch still at twelve units, the transistor period
   step gave 8.36 and 8.56 MHz at fast (600 and 300 MHz), 5.40 MHz at typical and 600 MHz and
   3.64 MHz at slow and 600 MHz, above the 3 to 8 MHz that the loop is designed for at the fast
   corner (``signoff sim ... loop`` on the working tree after commit 3fb0133). The output branch is
   now eleven units.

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

Equation (15) alone over the window
   With one C and R_g K the fit left 5.1 to 5.6 % rms and 16 to 21 % worst error over the vctl
   window. The delay grows only 12 to 14 % for 1.65 times the forced swing, and bands 0 to 3 run
   about 10 % slower than bands 4 to 7 at the same tail current. The junction swing term of
   section III gave 3.07 % rms with each load half fitted on its own, and a fixed offset 3.27 %.
   Each load half is now fitted on its own with a fixed charge added to V_sw C, which gives 1.7
   to 1.9 % rms and 5.3 to 5.9 % worst error.

Swing sweep at the circuit defaults
   The swing deck set its band, vctl and clock before a loop of alterparam and reset, and reset
   drops every alter, so it ran at the circuit's defaults. The alters now follow each reset, and
   every swing point runs at its own lock rate.

Sweep points accepted unconverged
   Each sweep point was rerun at T = 2D until the two agreed within 1 %, at most four runs, and
   with dD/dT near 0.16 most points stopped at the limit. A Newton step on each repeat, a
   prediction from the last two points and 4.5-period runs converge in 60 runs for 56 points, in
   about 3 minutes a corner.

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

Band step into a band that cannot reach the reference
   The first loop's 15 MHz bandwidth at fast and 600 MHz came from a step into band 3, which does
   not reach 600 MHz inside the window, so vctl ran out of the window and the short settling was
   not a bandwidth. The step now goes toward vmid and needs a tenth of the window of margin in the
   target band, and the settling and lock measurements refuse a run whose vctl leaves the window
   or whose error still moves over its last cycles.

Logic clocked twice through the bridges
   With two different adc_bridge thresholds every edge passes through an unknown state, and
   0 to x to 1 is two rising edges in Verilog, so the whole logic was clocked twice. Equal
   thresholds fix it.

Transistor run of the synthesised logic
   The synthesised logic (2236 kit cells) simulates at about 65 CPU-seconds per ns with KLU and
   somewhat slower without it, so a 13 ns run at 600 MHz does not fit the loop bench, and the
   power row stays pending. This is not fixed.

Time step at the detector
   The loop bench runs 50 steps a cycle and sets trtol back to 7 after d_cosim lowers it. At the
   slow corner and 300 MHz, on the schematic of commit 33a575c, it gave a static phase error of
   29.7 ps with 60 ps input edges and 44.5 ps with 200 ps edges (20 to 80 %), which looked like an
   input-edge effect. The same loop without the logic (``benches/lock_settle.sp``, vctl started
   near lock) gives 21.0 and 21.3 ps at 200 steps a cycle, and 27.3 ps (still moving) and 44.7 ps
   at 50 steps a cycle, so the difference is the time step. At 50 steps the detector's 130 to 160
   ps pulses move by up to 20 ps with where the input source's breakpoints put the steps. With vctl
   held (``benches/lock_paths.sp``), 50 steps with trtol 1 put the zero of the net charge within
   0.3 ps (falling edge) and 1.6 ps (rising edge) of the 200-step result. A copy of the loop bench
   without the trtol override settled at 23.3 ps (rising edge) with 200 ps edges, but its loop deck
   ran about 1.8 times as long, and vctl rose to 1.05 V in the first cycles after the release, so
   the bench refused its lock figures. The loop is now run in two parts at trtol 1 with a maximum
   step of T/100 (see Phase figures at 50 steps a cycle).

Selector swing at the detector's reference input
   At the slow corner and 300 MHz (band 2, schematic of commit 33a575c) the selector, driven by the
   receiver's full swing, swings 590 to 600 mV peak to peak at the line input, while stage 4 swings
   390 to 400 mV. c_pd then switches 12.7 ps sooner after its input crossing than c_fb, and its
   output rises in 325 ps against 370 ps (20 to 80 %), so the detector balances its pulses with the
   feedback input 8 ps early. The static error of 21 ps in the closed loop without the logic
   (``benches/lock_settle.sp``, 200 steps a cycle) is 12.7 ps of converter paths, 8 ps of detector,
   under 1 ps of pump and 0.1 ps of line-input duty, all with the feedback early. The input edge
   hardly enters: 200 ps edges against 60 ps move the receiver's output edge from 99 to 138 ps and
   the line input's from 827 to 794 ps, and the static error by 0.3 ps. On a copy with the selector
   tail at the stage unit (9 % narrower) the line input swings 510 to 520 mV, and the closed loop
   settles at 5.3 ps with 60 ps edges and 5.5 ps with 200 ps edges. At the typical corner and 600
   MHz (band 6) the same change takes the settled error from 22.9 to 7.0 ps, with the converter
   paths from 18.5 to 7.4 ps. A selector load of twice the gate area overshot to about +14 ps at
   slow with vctl held. The selector tail is now the stage unit. The wider tail had been chosen
   to keep stage 1 in step with stages 2 to 4 at 600 MHz, so the spacing and the other corners
   are judged again on the extracted line in the sign-off run.

Phase figures at 50 steps a cycle
   The charge of one comparison at 50 steps a cycle (``make convergence``, typical, the model's
   charge deck with the line near lock) was wrong by up to 0.82 fC at 600 MHz and 7.0 fC at
   300 MHz against T/500, with a sign that changed between neighbouring errors, and its zero moved
   by 3.4 ps at 300 MHz. T/100 alone still moved the charge by 3.1 fC at 300 MHz. trtol 1 with a
   maximum step of T/100 moved the charge by at most 0.11 fC and its zero by at most 0.05 ps at
   both rates, for 123 to 142 time points a cycle against 514, and every phase run now uses it.

Transient run twice
   A deck with a ``.meas`` line and a control section that runs the transient was simulated twice
   by ngspice in batch mode (140 s against 67 s for one near-lock run), which the d_cosim loop
   deck's power measure also did. The loop benches now take power from the traced supply current.

Supply jitter on the extracted line
   With the run started in lock and the strobe folded by ripple phase, the strobe jitter for 20 mV
   at 50 MHz was 10.084 ps at typical against 10 ps (6.771 ps at slow, 8.282 ps at fast). Stage 4
   moves 6.3 ps against the reference, 1.7 ps of it from the line input and about 1.2 ps from
   vctl, so the line itself takes about 3.4 ps against its 2 ps share, and the strobe converter
   adds about 3.9 ps on its falling edge. The bias mirror's ripple was 0.30 % of its current. A
   1.2 pF and a 2.4 pF capacitor in place of the 0.3 pF that holds the mirror gate to vdd brought
   that ripple to 0.23 and 0.20 % (``benches/bias_corners.sp``) but the strobe figure only to
   10.045 and 10.028 ps, so neither was kept. A 4 um long line mirror raised the ripple to 0.34 %.
   The rest of the line's share lies in its own bias and fine-control path, which is drawn. This
   is not fixed.

Logic
-----

Ring closed with two edges in the line
   Closing the ring straight from DLL mode with the line longer than half a period left two
   edges in the loop, the ring ran at three times its frequency, and the count picked band 1 for
   band 7. The line is now flushed for one core cycle at band 7 before the ring closes, and the
   count runs at band 4 from the next core cycle.

Endless harmonic restarts
   With the line 1.6 times slow at 600 MHz even the band-7 line holds two edges when the ring
   closes, and each restart repeated the same wrong count and harmonic lock without cal_fail. A
   false lock now restarts calibration as a band search, and the fourth false lock without a lock
   between sets cal_fail.

Free-running clocks
   The first synthesis had 481 flip-flops on free-running clocks, about 1.6 mW at 600 MHz. The
   register bank, sequencer, interpolator lines, ring-count copy, code transfer and range counter
   now run on clock gates (a falling-edge enable flip-flop and an AND, because the kit's latch
   clock gate is dont_use). 444 flip-flops remain, and the free-running ones draw an estimated
   0.74 mW from Liberty clock energy.

Watchdog false trip
   With the alive signal changing every two core cycles, a level could fall between two
   register clock samples once the first synchroniser stage resolved late, and the watchdog
   tripped about once in six starts at 550 MHz. Alive now changes every four core cycles, and
   the range check waits for an old window to close before it counts.

Ring count read half a line cycle high
   The ring count takes its first prescaled edge half a line cycle after the gate opens, so twice
   the count over the window overstated the ratio by about 1.8 % at band 7, and with the line 1.32
   times slow the preset took band 6 at vctl 0.762 V where band 7 locks at 0.613 V. The ratio is
   now (2 count - 1/2) / window. The logic bench's line had also been typed from the first loop
   while the table came from the dline fit, so the bench now reads the line that ``make table``
   writes from the same dline run.

Stuck start stepped below band 0
   At slow and 450 MHz with band 0 the line is 1.066 periods long, so the loop ran vctl down
   toward one and a half periods, the stuck rule took the window side as its direction, stepped
   down at band 0 and set cal_fail. A high phase-2 sample now means step up, ahead of the window
   side.

Harmonic start at the slow corner
   With zero thresholds the preset takes band 0 at 600 MHz. At the slow corner band 0 is 2.65 ns
   long there (1.6 periods), the loop runs vctl to the rail, and the edge model's line then passes
   at most one edge a period and none below about 0.27 V, so the phase samplers hold a stale
   sample, the stuck rule stepped down at band 0 and set cal_fail. Holding the last high phase-2
   sample from the release did not help, since the samplers saw none. A stuck lock at an end band
   before any search now restarts calibration as a band search, and the case locks at band 7
   after 2172 cycles (development runs of the model bench's start cases on the kept parameters
   of each corner, on the working tree after commit 4cb9a07).

Shorter lock qualification
   Qualifying lock over 8 or 12 core cycles, to bring the worst preset lock under 200 cycles, let
   a line that no band reaches inside the window flag lock while vctl crossed the window edge, so
   qualification stays at 16 core cycles.

Half-cycle gate path in the ring counter
   Both gate flops of the ring counter took the falling edge of clk_line and fed the prescaler's
   enable and the count increment on rising edges. These half-cycle paths missed setup at the slow
   corner by 0.12 and 0.03 ns at 600 MHz, and by 0.09 and 0.11 ns after a repair with the slow
   Liberty alone (development runs of ``make flow`` on the tree of commit 4c433a8). The second gate
   stage now takes the rising edge, and the count runs on falling prescaled edges and reads the
   gate through a flop that loads only while prescaled is low, so every path from the gate into
   the counter is a full line cycle. A gate synchronised on rising edges alone moved the counted
   edges by half a line cycle, and the logic bench's end_band_7_at_600 case took band 6 at vctl
   0.744 V. A rising-edge stage after two falling ones kept the count, but active then fell two
   line cycles later and vctl was released 91 reference cycles after the range check against the
   88 allowed. The first stage therefore stays on the falling edge, the second resolves in half a
   line cycle, and active is the sampled gate itself, which falls as early as before (development
   runs of ``signoff sim ... logic`` on the working tree after commit 4cb9a07). The prescaler also
   used to stop high after the first count, so that every later count started a line cycle late.
   It now always rests low, and the logic bench's repeated_preset_count case, which recalibrates
   without a reset, gave 32 and then 31 counts at 300 MHz with the old counter and equal counts
   with the new one.

Hold buffers on the gate copy into the count
   With the count on falling prescaled edges reading the gate copy from the rising line edge,
   timing checks hold from that copy against the counted edge at the same line edge, although the
   copy never changes there. The single-corner repair padded the path with about 1.5 ns of delay
   cells, and setup into the count missed by 0.27 ns at slow after a change elsewhere in the RTL
   moved the placement (``signoff sim`` of the flow bench on the working tree after commit
   4cb9a07). Running the whole counter on clk_line with prescaled as its enable put the 16-bit
   increment into one line cycle and missed by 1.68 ns. The count now reads a second copy taken
   on the falling line edge, which gives the counted edge half a cycle of hold and one and a half
   cycles of setup, and the routed logic met setup by 0.035 ns and hold by 0.074 ns in two runs
   with equal results.

Clock tree buffers
   Left to choose, the tree builder took buf_16 for the whole tree, 123 of them, and the routed
   logic's power estimate came to 2.77 mW at typical and 600 MHz. With the tree limited to buf_2,
   buf_4 and buf_8 it came to 2.22 mW, with setup met by 0.020 ns and hold by 0.063 ns (``signoff
   sim`` of the flow bench on the working tree after commit 4cb9a07).

Hold repair in the two-corner session
   With both Liberty corners in one session, OpenSTA takes a generated clock's source latency over
   both corners (0.31 to 0.81 ns for the prescaled clock against 0.31 to 0.35 ns with the fast
   corner alone), so the flow's repair after the clock tree fixed about 0.45 ns of hold that
   timing one corner at a time does not show. Its delay cells broke the prescaler's reset recovery
   (-0.36 ns) and the sequence gate's enable (-0.16 ns) at slow. The flow's own repairs after the
   tree and after global routing are now skipped, and ``flow/run.sh`` repairs the tree's layout in
   OpenROAD sessions that each load one corner's Liberty, slow and fast in turn, with 0.1 ns of
   setup margin and 0.05 ns of hold margin. In two development runs of ``flow/run.sh`` on the
   working tree after commit 4cb9a07 (the second through ``signoff sim ... flow``), the routed
   logic met setup by at least 0.045 ns at slow and 0.538 ns at fast and hold by at least 0.181
   and 0.060 ns, with no DRC or antenna violation, in 3,460 to 3,689 cells against 4,065.

Bias enable on a clock that needs the bias
   The sequencer raised bias_en on a clk_core edge in IDLE, but clk_core is divided from clk_ref,
   and clk_ref comes from the receiver, whose tail current the bias supplies. With bias_en on en,
   as the ports give it, the logic never left IDLE, and CTRL.enable written low stopped clk_ref
   for good. The loop benches had tied en high through a kit buffer and run the logic on a clock
   of its own during the bias wait, and the logic bench's harness drove clk_ref whatever bias_en
   did, so none of them saw it. In the startup bench at typical and 600 MHz en never rose and
   clk_ref held at 1.151 V (``signoff sim`` of the startup bench on the working copy after commit
   68f5ec7), and with the harness stopping clk_ref while bias_en is low every case of the logic
   bench failed. bias_en is now a cfg_clk register that follows CTRL.enable, and while it is low
   the logic's clk_ref, clk_core and clk_line domains and the register clock's side of every
   crossing from them are held in reset. The reference watchdog gives clk_core 128 cfg_clk
   cycles to start after the bias comes on, because from bias_en to the first change of the
   core's alive signal takes the bias's 45 to 83 ns and about 26 reference cycles (87 ns at 300
   MHz), close to the 160 ns that 16 cycles of a 100 MHz cfg_clk allow a stopped clock. A STATUS read right after cal_fail in the logic bench's vctl_end_near_high case then
   caught the state before the crossing had taken it, and the case now waits 32 cycles first.

Setup at slow after the bias-enable change
   The RTL of that change moved the routed logic's placement, and the flow bench missed setup at
   slow by 0.524 ns from WINDOW through the band table into the band register, which must settle
   in one core cycle, and by 0.16 ns on the ring counter's increment (``signoff sim`` of the flow
   bench on the working copy after commit 70e9d32). With the table's band registered, two
   versions of the counter with its saturation taken a count early missed by 0.43 and 0.51 ns,
   because synthesis folded the count enable into the increment as its carry, so the half-cycle
   path from gate_sample ran through the whole chain. Keeping the next count as a net of its own
   left gate_sample on the enable alone, and the logic met setup by 0.038 ns and hold by
   0.061 ns.

Edge model
----------

Ideal pump pulses
   The model first charged vctl with the pump current times the pulse difference. The detector's
   charge per comparison rises two to three times faster than that near zero error, so the model
   carries the measured charge against error.

Current noise referred through the tail node
   Noise taken at the tail node and referred to vctl with ngspice's input referral rose without
   bound above 1 GHz, because the gain from vctl to the tail falls above its pole, and pair and
   load noise counted as current noise (188 ps). The low-frequency gain is used throughout, and
   only the bias, the line's current path and the stage's own tail count there.

Converter noise at its trip point
   The output noise of a CMOS converter at its balanced point divided by its output slope gave
   30 ps, because the small-signal gain there is huge. Only the converter's own sources are
   counted, which gives 0.06 ps.

Selector share from the lock rate
   The selector share taken as 4 f_lock / f_ring - 4 put the model's ring off by the fit error at
   band 4, which the preset reads directly. The share is now set so that the model's ring at
   band 4 and vmid runs at the measured ring rate.


Jitter estimate stopped the whole bench
   With the coarse DAC's band-2 segment cut (the circuit fault), no band locked 300 MHz inside the
   window at the fast corner, the jitter estimate found no operating point, and the model bench
   exited before it printed its lock figures, so signoff saw a crash rather than a moved row. The
   bench now leaves only rj_ps_rms out, with its reason, and prints the rest.

Line delay at its own lock rate
   The model took each stage's delay at the line's own lock rate, but in the loop the line runs at
   the reference rate, and a stage that has not settled from the previous edge crosses earlier.
   The model's band step was 481 ps against about 260 ps on transistors. The stage delay now
   carries a factor in the time since the previous edge, measured by a rate sweep (at typical it
   cuts the delay gain at a fixed rate to 0.63 of the lock curve), and a measured residual of the
   fit at every band at 0.4, 0.6 and 0.8 V.

Step figure toward the old level
   The model's step figure measured the decay of the error after a 5 ps delay step toward the
   error's level before the step. With the pump on the bias block's current the slow corner's
   zero-charge error moves by about 40 ps/V between 0.6 and 0.8 V, so at band 6 and the top of the
   window the error settled 0.55 ps from its old level, never came within 10 % of the step, and
   the model bench stopped (``make model-corners`` on commit 11f648b). The decay is now taken
   toward the level at which the error settles after the step.

Model step short of gain at the slow corner
   After the model's charge decks moved onto the bias block's current, its period step at slow and
   300 MHz took 24.59 cycles against 15.33 on transistors (60.4 %), where the sign-off run of
   ``.ci/run`` on a clean clone of commit ede8dba had 18.98 against 22.06 (14.0 %). The model's
   step code had not changed. Its detector gain near lock fell from 170 to 140 uA with the bias
   block's 16.9 uA in place of 20 uA, while the transistor step, with the pump's new replica loop
   and the step started in lock (the two were not run apart), went from 22.06 to 15.33 cycles and
   its error overshoot from 15.4 to 2.2 %, so the old agreement was two errors that cancelled. Two
   causes in the model's data were mended. The charge decks drove the detector from kit inverters
   with edges of 80 ps from 10 to 90 %, where the loop's converters give 460 to 480 ps at slow and
   300 MHz; the decks now replay the line's waveforms at lock into the detector's own converters,
   which moved the charge at 30 ps of error by 8 % there. The residual of the line's fit was joined by
   straight pieces between 0.4, 0.6 and 0.8 V, which put the model's delay gain at slow, band 3
   and 0.58 V at 848 ps/V against 1004 ps/V in the loop bench's gain deck; it now has five points
   0.1 V apart through a monotone cubic, which gives 905 ps/V there. On the kept parameters of
   ``make model-corners`` on commit 5f79b68 the model's step at slow and 300 MHz takes 21.10
   cycles, against 15.33 cycles on transistors (development run of ``signoff sim`` of the loop
   bench on the working copy after commit aed2870). Not found: with equal detector edges and equal
   up and down pulse widths (upb low 141.1 ps and dn high 140.5 ps at lock, a width difference of
   1.37 to 1.41 ps per ps of error in the loop and in the deck), the loop's pump switches put about
   14 % more charge on vctl per ps of error than the charge deck (161 against 141 uA at slow and
   300 MHz, a near-lock run with ammeters on the switches that agreed within 0.2 fC at T/100,
   T/200 and T/400), and the model's delay gain stays 10 % under the gain deck's.

Charge table from ideal drivers
   The charge table drove the detector from kit inverters and biased the pump from a fixed 20 uA,
   which gave 105 uA of pump against 122 uA with the bias block, and it missed the skew between
   the stage-4 error and the detector error through the line's converters (-26 to -0.7 ps with the
   line's state). The table now comes from the line circuit with its own converters, the bias
   block, the detector and the pump with its output held, at the loop's band and lock vctl.

Band step as the settling step
   A one-band step cannot be made where only one band reaches the reference (fast corner, 300 MHz),
   and at the fast corner and 600 MHz the step was refused as well. The loop bench and the model now step the reference
   period by 5 % while locked, toward the side that brings vctl to vmid.

Harmonic start expected to stay unlocked
   The harmonic start case counted any lock flag as a failure, but a false lock now restarts
   calibration as a band search, which locks at half a period. The case now expects a held lock,
   and a lock flagged away from half a period counts in false_locks.

Pump current read past the detector's range
   At slow and 600 MHz the charge table's shortest period (0.55 of the lock period, band 7) gave a
   pulse past the detector's range, with less charge than the point before it, and the pump's up
   current, read from the slope of the last two points, came out at -33 to -54 uA. The model's
   period step then failed and the loop bench printed no agreement figure there (run of
   ``signoff sim ... loop --corner slow --at fref_mhz=600`` on the tree of this change). The sweep
   now ends at the first point beyond +60 ps whose charge does not rise; the same logs then give
   117 to 136 uA up and 66 to 91 uA down.

Near output too slow for its slave
   At fast and 600 MHz the loop settled with the detector about 5 ps from zero, inside the near
   window, yet the lock flag rose only after the period step, about 250 cycles after the release.
   Probes in a rerun of that loop deck showed near rising to 0.54 V and falling back every cycle:
   the near flip-flop's slave is open only while the pulses last (about 80 ps at fast), and its
   nor, which also drove the logic wire, rose too slowly to turn the feedback over before the
   slave closed. The slave's nor now carries only its feedback, and a copy of it drives the
   output; the lead flip-flop, clocked the same way, got the same change.

Late release on the refitted line
   With the preset table and the logic bench's line remade from the fit of the doubled line
   loads, the vctl release came 91 cycles after the range check, over the 88 that the 200-cycle
   lock budget leaves. After the ring count the sequencer passed through the switch state only to
   release the detector; it now releases the detector with the preset band and goes straight to
   the release state, since preset is already high, which gives 87 cycles.

Charge table too coarse near the lock point
   The charge table held points at line errors of -30, -10, 0, 10 and 30 ps and was measured at
   11 reference periods, so the steep rise of the detector's charge near its zero lay between
   two points. With 14 periods and points every 5 ps from -45 to +10 ps (sign-off run of
   ``.ci/run`` on a clean clone of commit 7fa19b0, an earlier commit of this work that is not in
   the history; commit d948ec2 carries its changes), the model's bandwidth rose from 8.8 to 11.1 MHz
   to 11.7 to 22.1 MHz, close to what the transistor period steps imply (6.6 to 14.7 MHz at
   600 MHz, 4.0 to 12.1 MHz at 300 MHz). Model agreement moved from 98 to 41 % at fast and 600 MHz,
   from 161 to 152 % at typical and 300 MHz, from 6 to 18 % at typical and 600 MHz and from 8 to
   45 % at slow and 300 MHz, so a finer table alone does not bring the model to the transistor
   loop. The same run lost the fast 300 MHz figure, because the rule that ended the table where
   the charge stops rising cut it at 53 ps; the pump currents are now fitted over every point
   beyond 20 ps, and trailing points are dropped only while the table still reaches 60 ps.

Circuit fault planted in the schematic alone
   With the line drawn, the models configuration simulates the extracted netlist of the layout,
   so the circuit fault's patch, which cut the band-2 segment of the coarse DAC in
   ``analog/delay_line.spice`` only, left the simulated line unchanged. In the sign-off run of
   commit 22b8a0d preset_lock stayed at 168 cycles at every corner and the fault was not caught.
   The patch now cuts the same segment in the layout script too, and the fault entry rebuilds
   the layout before the row runs.

Circuit fault stopped the model bench
   With the coarse DAC's band-2 segment cut, the fault check expects preset_lock to fail. In the
   sign-off run of commit 7fa19b0 (see above) it stayed met at typical and slow, and at fast the model bench
   stopped with a parameter error before printing, because the rate sweep at band 1 takes its
   periods from the nominal line and the faulty band 1 locked below the shortest of them, so the
   fault counted as not caught. The memory fit now leaves out a sweep that does not bracket its
   lock period, names it in the report, and refuses only when no sweep brackets; at fast on a
   copy with the fault the bench then gave preset_lock 5000 cycles.

Early near-lock run too short at the slow corner
   In the sign-off run of ``.ci/run`` on a clean clone of commit 0f124c3 the early run at slow and
   600 MHz moved from -30.1 to -30.3 ps of error in its 11 comparisons, although each comparison
   took about 2.3 fC off the loop capacitor, so the check that the error moves toward the
   zero-charge point refused the static phase error there. The line's delay lags vctl by about
   15 ns at that corner (DR-52), nine reference cycles. Each near-lock run now lasts 20 comparisons,
   and the same run went from -30.1 to -25.2 ps (``signoff sim ... loop --corner slow --at
   fref_mhz=600`` on commit 88fe5ff).

Circuit fault on the longest bench
   The circuit fault was aimed at preset_lock, a row of the model bench, and a fault reruns its
   row at every corner, so it took 13.8 of the 52.6 minutes of the sign-off run of ``.ci/run`` on
   a clean clone of commit 0f124c3. It is now aimed at range_low of the dline bench, which the cut
   segment moves to 347.8 MHz at fast against the 300 MHz limit (``signoff sim ... dline --corner
   fast`` on a copy of commit 218b1de with the patch).

Charge table taken through the line
   The model's charge table came from the line driving the detector at 14 ratios of its lock
   period, at 50 steps a cycle. The points fell 8 to 32 ps apart, the charge of one comparison
   was wrong by up to 1.6 fC, and the steepest piece within 5 ps of lock read as a detector gain
   of 285 to 368 uA, so the model's bandwidth came out at 14.9 to 17.1 MHz. The table now comes
   from the detector and pump alone with the feedback input stepped through its errors in one
   transient. Its first version, every 2.5 ps at a 3.33 ps step, took 3.5 to 6 minutes a deck and
   10.8 minutes for the block benches against 7.8 (``signoff sim`` of the model bench at typical
   on a copy of commit 88fe5ff), so the grid is 5 ps and the step 6.67 ps, which halving moved by
   at most 0.103 fC. With it the detector gain is 161 to 226 uA and the correction bandwidth
   5.5 to 7.4 MHz (development runs of the model bench at every corner on commit 53b09da).

Hop down expected to lose lock
   The first hop case from 600 to 300 MHz expected loss_of_lock, but the model's band 5 followed
   the hop by pulling vctl to 0.121 V, and near was low for 38 cycles only, short of the loss
   filter. The specification reports vctl outside the window as drift and not as a lost lock, so
   the case now passes on either outcome and records the cycles in which lock was up with the
   error beyond the near window (39 in ``signoff sim`` of the logic bench on commit 7792537). The
   model's line is extrapolated below the lowest measured vctl there.

KLU on the behavioural line
   With KLU in the settling deck the operating point failed at typical and 600 MHz, slow and
   300 MHz and fast at both rates in the sign-off run of ``.ci/run`` on a clean clone of commit
   e7a6bd4: KLU reported a singular matrix at an inner node of the behavioural line and source
   stepping gave up, so the loop bench exited with no figure there. The development run at typical
   and 300 MHz had passed. The settling deck keeps the default solver, and the transistor decks,
   which ran at every point of that run, keep KLU. A floor of 0.1 V on the behavioural line's swing
   let KLU's gmin stepping find the operating point at typical and 600 MHz (on commit b622840), but
   that run had used 262 CPU-seconds without finishing against 279 s for the whole run on the
   default solver, so the settling deck stays as it is.

Logic power on the longest loop point
   The logic's power came from a transistor run of the synthesised netlist on the kit's cells,
   which ran beside the loop runs at typical and 600 MHz and took 11.6 CPU-minutes of the
   16-minute point (``signoff sim ... loop --corner typical --at fref_mhz=600`` on commit 0a83020,
   0.533 mW), and six reference cycles right after reset are not the locked state. The logic's
   power now comes from a zero-delay gate-level run to lock priced by OpenSTA with the kit's
   Liberty, in about a second: 1.340 mW over 256 cycles in lock, and 1.62 mW over the transistor
   run's own window (development runs of ``benches/logic/power.py`` on the synthesis of the RTL of
   commit 0a83020). Neither figure holds a clock tree. In the synthesised netlist an and2_1 drives
   the clock pins of 173 register flops and another those of 84, a flop drives the 45 of clk_core,
   and the transistor deck drove each clock input through one buf_1, so the transistor run's slow
   clock edges may explain the factor of three, which is not examined. The 1.34 mW is over the
   plan's 1.2 mW for the logic. The flow's clock tree is the fix, and signoff/pending lists the
   logic's share of power_mw as an estimate until then.

One comparison a grid step in the charge table
   To take a quarter of the cycles out of the charge decks, an error one 5 ps step from the one
   before was held for one comparison in place of two. At typical and vctl 0.6 V it moved every
   charge within 40 ps by at most 0.076 fC, but the model bench at every corner (commit 8e05593)
   moved the detector gain at vctl 0.8 V by 15 % at typical and 9 % at slow against the parameters
   taken with two (commit 0a83020), with charges up to 0.2 fC apart near lock. The second
   comparison is back.


Fine step at the comparisons alone
   To spend the charge decks' 6.67 ps step only around each comparison, a bench source with a
   corner every 6.67 ps from 20 ps before each comparison to 600 ps after its later edge was added,
   with a 50 ps maximum step elsewhere. At typical, 300 and 600 MHz and vctl 0.4 V the decks took
   181 and 166 s against 160 and 90 s, most likely because ngspice cuts its step at every breakpoint, and the
   charges within 40 ps moved by up to 0.16 fC. The change was not kept, and the decks keep the
   maximum step over the whole transient.

Clock tree on the divided clocks
   With clk_core and the ring counter's prescaled clock created on the dividers' flop outputs, the
   flow's clock tree builder stopped with signal 11. Each divider flop now drives its loads through
   a buffer inserted after synthesis, and the generated clock is created on that buffer's output.
   The resizer marks the buffers it inserts, and the tree builder skips a net that holds one
   (CTS-0105), so one buf_4 drove all 48 clk_core flops and hold from clk_core to the sequence
   clock was -0.34 ns at slow. The buffers are now marked as netlist cells and get a tree.

Constraint procedure read by OpenSTA
   A procedure of the flow's constraints that expanded its arguments with {*} made OpenSTA's
   read_sdc stop ("list element in braces followed by $args"), although Tcl's source read the same
   file. The procedure builds each command with eval.

Interpolator step into an octant
   The step into the first code of each octant is the worst DNL of the strobe sweep at every corner
   and rate (0.424 to 0.705 LSB against the stretch limit of 0.5 LSB), and that code's strobe
   creeps by about 1 ps over four cycles after the change. With no unit cell steered to it, the idle
   selector's tail floats, and it discharges again only with the next code. Not fixed: a small
   keep-alive current on both selector tails is the likely remedy and is not designed.

KLU in the dline bench and the coarse DAC fault
   With KLU in the dline bench's decks, the line with the coarse DAC fault planted found no
   operating point at typical (timestep too small at the bias block's upper node), so range_low
   gave no value there and the fault, which moves range_low to 347.8 MHz at fast, was not counted
   as caught in the sign-off run of ``.ci/run`` on a clean clone of commit 083025e. The dline decks
   are back on the default solver, with which the faulted line ran at typical (277.4 MHz,
   ``signoff sim dline`` on a copy with the patch applied).

Antenna diode in the routed power netlist
   The first flow bench run that priced the routed logic stopped at OpenSTA's warning "net
   ANTENNA_1 not found" in 6_final.spef. The flow's 6_final.v leaves out every physical-only cell,
   the router's antenna diode too, while the SPEF keeps the diode's pin. The flow bench writes the
   netlist for the power figure again from 6_final.odb without the fillers and decaps alone, so
   the diode stays in it and the SPEF reads without a warning.
