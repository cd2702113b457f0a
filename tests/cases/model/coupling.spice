* Ladder with capacitors between like sides of two nodes

.subckt ladder inp inn outp outn vctrl vdp vcm vbn vbp vbc vbt vdd vss
* TRANSCONDUCTORS
xota_in inp inn inp inn n1p n1n vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xota_1 n1n n1p n2n n2p n1p n1n vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xota_2 n1p n1n outn outp n2p n2n vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xota_3 n2p n2n outn outp outp outn vctrl vdp vcmfb vcmfb vbn vbp vbc vbt vdd vss gm_cell
xcmfb n1p n1n vcm vcmfb vbn vdd vss cmfb_amp

* CAPACITORS
xk1 n1p outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xk2 outn n1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ plates reversed
ck n2n n1n 2p
.ends
