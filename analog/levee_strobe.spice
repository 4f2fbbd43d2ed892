.subckt levee_strobe vdd vss en clkp clkn ring band2 band1 band0 preset rst
+ sela3 sela2 sela1 sela0 selb3 selb2 selb1 selb0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ clk_ref clk_line ph2 ph4 ph6 lead near strobe strobeb vctl_low vctl_high

* bias and receiver
xbias vdd vss en ib_rx ib_line ib_int ib_cp ib_strobe vsw vmid vwin_low vwin_high bias
xrx vdd vss clkp clkn rxp rxn ib_rx rx_cml
xc_ref vdd vss rxp rxn clk_ref clk_refb cml2cmos

* line
xline vdd vss rxp rxn ring band2 band1 band0 vctl ib_line vsw linp linn
+ s1p s1n s2p s2n s3p s3n s4p s4n delay_line

* detector and pump
xc_pd vdd vss linp linn pd_ref pd_refb cml2cmos
xc_clk vdd vss linp linn clk_line clk_lineb cml2cmos
xc_fb vdd vss s4n s4p pd_fb pd_fbb cml2cmos
xpfd vdd vss rst pd_ref pd_fb up upb dn dnb lead near pfd
xcp vdd vss up upb dn dnb ib_cp preset vmid vctl charge_pump
xmon vdd vss vctl vwin_low vwin_high vctl_low vctl_high vctl_monitor

* phase samplers, ph2 and ph6 with swapped inputs
xc_ph2 vdd vss s2p s2n ph2 ph2b cml2cmos
xc_ph6 vdd vss s2n s2p ph6 ph6b cml2cmos
xc_ph4 vdd vss s4p s4n ph4 ph4b cml2cmos

* dummy input stages, two on s1 and s3
xd_s1a vdd vss s1p s1n cml_dummy
xd_s1b vdd vss s1n s1p cml_dummy
xd_s3a vdd vss s3p s3n cml_dummy
xd_s3b vdd vss s3n s3p cml_dummy

* interpolator, strobe wire and converter at the lane
xint vdd vss s1p s1n s2p s2n s3p s3n s4p s4n sela3 sela2 sela1 sela0 selb3 selb2 selb1 selb0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ib_int lanep lanen interp
xc_strobe vdd vss lanep lanen strobe strobeb ib_strobe cml2cmos_strobe

* wire estimates, 0.2 fF per um of route
cw_rxp rxp vss 12f
cw_rxn rxn vss 12f
cw_linp linp vss 10f
cw_linn linn vss 10f
cw_s1p s1p vss 20f
cw_s1n s1n vss 20f
cw_s2p s2p vss 20f
cw_s2n s2n vss 20f
cw_s3p s3p vss 20f
cw_s3n s3n vss 20f
cw_s4p s4p vss 20f
cw_s4n s4n vss 20f
cw_vctl vctl vss 6f
cw_pdref pd_ref vss 4f
cw_pdfb pd_fb vss 4f
cw_up up vss 4f
cw_dn dn vss 4f
cw_upb upb vss 4f
cw_dnb dnb vss 4f
cw_winlow vwin_low vss 20f
cw_winhigh vwin_high vss 20f
cw_vctllow vctl_low vss 10f
cw_vctlhigh vctl_high vss 10f

* strobe wire, 100 um to the lane
cw_lanep lanep vss 20f
cw_lanen lanen vss 20f
cw_ibstrobe ib_strobe vss 20f
.ends
