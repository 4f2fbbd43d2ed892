.subckt pfd vdd vss rst ref fb up upb dn dnb lead near
aref [ref fb rst] [dref dfb drst] adc
aone one_ d_one
aup one_ dref null drs_up dup dupb dff1
adn one_ dfb null drs_dn ddn ddnb dff1
aand [dup ddn] dboth and1
aor [dboth drst] drs or1
abuf drs drs_up buf1
abuf2 drs drs_dn buf1
alead dup ddn null drst dlead dleadb dff1
aout [dup dupb ddn ddnb dlead one_] [up upb dn dnb lead near] dac
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model d_one d_pullup
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model and1 d_and(rise_delay=40p fall_delay=40p)
.model or1 d_or(rise_delay=40p fall_delay=40p)
.model buf1 d_buffer(rise_delay=20p fall_delay=20p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends
