.subckt charge_pump vdd vss up upb dn dnb ib preset vmid vctl
rib ib vss 20k
bcp vss vctl i=100u*(v(up)-v(dn))/1.2
cloop vctl vss 1.2p
bpre vctl vmid i=v(vctl,vmid)/200*v(preset)/1.2
rleak vctl vss 1g
.ends
