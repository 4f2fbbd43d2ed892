.subckt cml2cmos_strobe vdd vss inp inn out outb ib
* amplifier for out
xin_a1 mirror_a inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; two 2 um gates a pin keep the load on the strobe wire small
xin_a2 amp_a inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as its pair partner
xload_a1 mirror_a mirror_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; diode sized to the pair
xload_a2 amp_a mirror_a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; 1.5x mirror speeds the rising edge of amp_a, which sets duty

* amplifier for outb
xin_b1 mirror_b inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xin_a1
xin_b2 amp_b inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xin_a2
xload_b1 mirror_b mirror_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xload_a1
xload_b2 amp_b mirror_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as xload_a2

* shared tail
* Both amplifiers share a tail mirrored from the bias block. An rppd tail carries (Vcm - Vgs)/R
* with an input common mode that rides vdd, and a tail on the mirror node tracked vdd as well.
xdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; one tail finger, fed 20 uA by the bias block
xtail tail ib vss vss sg13_lv_nmos w=30u l=0.5u ng=15 ; 15 fingers, 300 uA from the 20 uA diode, 0.5 um for output resistance on 0.18 V of drain at slow

* output stage
* The amplifier outputs ride vdd and an inverter threshold only half of it, so a supply ripple
* moves the two outputs' edges in opposite directions. The latch lets those shifts cancel.
xout_n out amp_a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ; weak pull-down, threshold nearer vdd, 0.6 um least ripple shift over the corners
xout_p out amp_a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; drives two sampler clock pins and 10 fF
xoutb_n outb amp_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ; as xout_n
xoutb_p outb amp_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; as xout_p

* output latch
xlatch_n out outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stronger than the 0.6 um pull-down so the latch sets the switching; 1.5 um slowed the edges
xlatch_p out outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos, as in a kit inverter
xlatchb_n outb out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xlatch_n
xlatchb_p outb out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xlatch_p
.ends
