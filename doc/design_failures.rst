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
