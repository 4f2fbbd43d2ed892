.subckt cml2cmos vdd vss inp inn out outb
* amplifier for out
xin_a1 mirror_a inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as in cml_dummy, so every stage output sees the same load
xin_a2 amp_a inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as its pair partner
xload_a1 mirror_a mirror_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; diode sized to the pair
xload_a2 amp_a mirror_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; 1.5x mirror speeds the rising edge of amp_a, which sets duty

* amplifier for outb
xin_b1 mirror_b inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xin_a1
xin_b2 amp_b inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xin_a2
xload_b1 mirror_b mirror_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as xload_a1
xload_b2 amp_b mirror_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as xload_a2

* shared tail
xtail tail vss vss rppd w=0.5u l=7.5u ; sets the amplifier current for a load of one detector input

* output stage
xout_n out amp_a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; drives a detector input or a few flip-flop pins
xout_p out amp_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; ratio sets equal rise and fall delay
xoutb_n outb amp_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; as xout_n
xoutb_p outb amp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xout_p
.ends
