* Ladder with capacitors from node sides to the rails

.subckt ladder inp inn outp outn vctrl vdp vcm vbn vbp vbc vbt vdd vss
* TRANSCONDUCTORS
xota_in inp inn inp inn n1p n1n vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xota_1 n1n n1p n2n n2p n1p n1n vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xota_2 n1p n1n outn outp n2p n2n vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xota_3 n2p n2n outn outp outp outn vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xcmfb n1p n1n vcm vcmfb vbn vdd vss cmfb_amp

* CAPACITORS
xg1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xg2 vss n1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ plates reversed
cg1 n2p 0 2p
cg2 outn vdd 4e-12
cw vcmfb vss 20f $ inner net, not a ladder node
.ends
