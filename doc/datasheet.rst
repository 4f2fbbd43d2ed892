Levee-Strobe datasheet
======================

Levee-Strobe is a receive-side delay-locked loop for forwarded-clock die-to-die links on IHP
SG13G2 at 1.2 V. It locks a line of four CML stages to half the period of a 300 to 600 MHz
forwarded clock and gives eight phases 45 degrees apart, from which a 128-step interpolator
places the lane strobe. Every figure below is labelled schematic, model or extracted, and names
the run that made it. No figure here is extracted or from the model yet, because the layout and
the edge model are not built.

Operation
---------

At start-up the line runs as a ring at band 4 with vctl held at vmid. The ratio of ring to
reference frequency measures the reference period in units of the line's own delay, and the
preset table in ``rtl/preset_table.svh`` turns it into the coarse band. The table holds seven
thresholds made by ``model/preset.py`` from the stage fit of the ``dline`` bench at the typical
corner (equation (15) of Docking and Sachdev, "An Analytical Equation for the Oscillation
Frequency of High-Frequency Ring Oscillators", section IV). The line then returns to DLL mode at
that band, the detector reset is released on a falling edge of the line input, and vctl is
released eight cycles later.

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
     - holds both detector flip-flops clear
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
     - the input that came first, and both detector pulses shorter than about 250 ps
   * - strobe, strobeb
     - out
     - CMOS strobe at the lane

Figures
-------

Loop and line figures come from the sign-off run of commit 19f2a31
(``signoff run signoff/levee_strobe.toml``), whose ``dline`` and ``loop`` benches ran at the three
corners (schematic, no mismatch). The loop runs every analog block on transistors, with the
logic's outputs driven from bench sources through kit buffers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - lowest lock frequency of any band (MHz)
     - at most 300
     - 181.5
     - 153.3
     - 217.1
   * - highest lock frequency of any band (MHz)
     - at least 600
     - 967.3
     - 774.7
     - 1174.8
   * - least overlap of adjacent bands (%)
     - at least 10
     - 72.6
     - 69.6
     - 73.8
   * - lock from preset, 300 / 600 MHz (cycles)
     - at most 200
     - 12 / 0
     - 0 / 8
     - 8 / 25
   * - static phase error of stage 4, 300 / 600 MHz (ps)
     - at most 40
     - 6.3 / 1.4
     - 28.8 / 8.6
     - 2.9 / 7.7
   * - band-step settling to 10 %, 300 / 600 MHz (cycles)
     - none
     - 23.2 / 55.6
     - 63.7 / 68.3
     - 18.9 / 13.2
   * - analog power, 300 / 600 MHz (mW)
     - 8 at 600 MHz with the logic
     - 6.93 / 7.49
     - 5.23 / 5.82
     - 9.34 / 9.92
   * - systematic spacing of the eight phases in lock, 300 / 600 MHz (ps)
     - none
     - 3.9 / 4.7
     - 10.7 / 10.5
     - 7.1 / 3.1
   * - ring ratio at band 4, vctl at vmid, 300 / 600 MHz
     - none
     - 1.122 / 0.561
     - 0.895 / 0.448
     - 1.390 / 0.695
   * - preset band, 300 / 600 MHz
     - none
     - 1 / 5
     - 2 / 7
     - 0 / 4
   * - lock frequency at band 4, vctl at vmid (MHz)
     - none
     - 499.5
     - 413.6
     - 601.8
   * - stage fit, C (fF) and R_g K (ohm)
     - none
     - 38.3, 925
     - 39.8, 1096
     - 37.7, 785
   * - stage fit, rms and worst error (%)
     - none
     - 7.7, 18.0
     - 8.5, 24.2
     - 8.6, 22.7

The analog power at 600 MHz is 7.49 mW at the typical corner before the logic is added, so the
power row is pending until the logic's power is known. The twelve converter instances take
about 4.0 mW of it (0.34 mW each in the ``cml2cmos`` bench), because the four dummy loads on s1
and s3 are whole converters rather than input stages alone. The systematic spacing at 600 MHz and the typical corner is 4.7 ps, above the 3 ps that the
design review set for its systematic part. The fit of equation (15) leaves up to 24 % error at
the lowest tail currents, where band2 switches the second half of the loads and the node
capacitance changes with the band.

Bench wall times in the same run, one ngspice thread each, eight at a time on eight cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - Slow
     - Fast
   * - ``dline``
     - 11.7 min
     - 10.8 min
     - 12.0 min
   * - ``loop`` at 300 MHz
     - 12.6 min
     - 11.2 min
     - 13.0 min
   * - ``loop`` at 600 MHz
     - 11.2 min
     - 10.7 min
     - 8.5 min

Blocks
------

Block figures come from ``make blocks CORNER=...``, which runs each block bench through
``signoff sim`` at one corner (schematic, no mismatch). The corners are typical (tt, 1.2 V,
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

Not yet measured
----------------

The rows and parts in ``signoff/pending`` are not measured or not met, each with its reason.
They include the spacing under mismatch, the supply-ripple jitter of the whole loop, the
interpolator over all 128 codes, random jitter, the logic and its bench and flow, the edge model
and every model row, the layout and extraction of the line, and lock at the slow and fast
corners.
