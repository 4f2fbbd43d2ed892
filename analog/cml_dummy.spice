.subckt cml_dummy vdd vss inp inn
* The two amplifiers of cml2cmos with their output stage left out, so that s1 and s3 carry the same
* input pairs, bias and drain swing as the stage outputs that feed real converters.
xin_a1 mirror_a inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as cml2cmos
xin_a2 amp_a inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as cml2cmos
xload_a1 mirror_a mirror_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as cml2cmos
xload_a2 amp_a mirror_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as cml2cmos
xin_b1 mirror_b inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as cml2cmos
xin_b2 amp_b inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as cml2cmos
xload_b1 mirror_b mirror_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as cml2cmos
xload_b2 amp_b mirror_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as cml2cmos
xtail tail vss vss rppd w=0.5u l=7.5u ; as cml2cmos

* gate load of the missing output stage
xgate_a amp_a vss cap_cmim w=2u l=2u ; about the gate capacitance of the cml2cmos output inverter
xgate_b amp_b vss cap_cmim w=2u l=2u ; as xgate_a
.ends
