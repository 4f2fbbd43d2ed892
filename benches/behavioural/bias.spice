.subckt bias vdd vss en ib_rx ib_line ib_int ib_cp vsw vmid
bvsw vsw vss v=v(vdd,vss)*2/3
bvmid vmid vss v=v(vdd,vss)/2
bib_rx vdd ib_rx i=20u*(v(en)>0.6)*v(vdd,vss)/1.2
bib_line vdd ib_line i=20u*(v(en)>0.6)*v(vdd,vss)/1.2
bib_int vdd ib_int i=20u*(v(en)>0.6)*v(vdd,vss)/1.2
bib_cp vdd ib_cp i=20u*(v(en)>0.6)*v(vdd,vss)/1.2
.ends
