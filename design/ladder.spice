* Elliptic ladder, 0.2 dB / 40 dB, third order, by signal-flow graph

.subckt ladder inp inn outp outn vctrl vdp vcm vbn vbp vbc vbt vdd vss cmfb1 cmfb2 cmfb3 vcmfb1 vcmfb2 vcmfb3

* TRANSCONDUCTORS
xota_in inp inn inp inn n1p n1n vctrl vdp vcmfb1 vcmfb1 vbn vbp vbc vbt vdd vss gm_cell
xota_1 n1n n1p n2n n2p n1p n1n vctrl vdp vcmfb1 vcmfb1 vbn vbp vbc vbt vdd vss gm_cell
xota_2 n1p n1n outn outp n2p n2n vctrl vdp vcmfb2 vcmfb2 vbn vbp vbc vbt vdd vss gm_cell
xota_3 n2p n2n outn outp outp outn vctrl vdp vcmfb3 vcmfb3 vbn vbp vbc vbt vdd vss gm_cell

* COMMON-MODE FEEDBACK
* Node 1 carries ota_in and ota_1, so one amplifier trims both. Each amplifier
* output (cmfbN) and the trim gates it drives (vcmfbN) are separate ports, joined
* at the top level, so that a testbench can break each loop in the whole filter.
xcmfb1 n1p n1n vcm cmfb1 vbn vdd vss cmfb_amp
xcmfb2 n2p n2n vcm cmfb2 vbn vdd vss cmfb_amp
xcmfb3 outp outn vcm cmfb3 vbn vdd vss cmfb_amp

* NODE CAPACITORS
* Each differential capacitor is split into two antiparallel MIMs so that the
* bottom-plate parasitic loads both sides alike. A drawn value is the node's
* prototype total less what the cells, CMFB capacitors, gates and wires add,
* with every node scaled together at tt, with the extracted tuning core, for a
* 4.0 MHz edge.
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=37.69 l=37.69 $ C1 7.3 pF total, about 1.5 pF of it from two cell outputs and loads
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=37.69 l=37.69 $ other half of C1
xcla n2p n2n sky130_fd_pr__cap_mim_m3_1 w=35.45 l=35.45 $ L2 as 6.7 pF total, about 1.6 pF from one cell output, the node-2 Miller capacitors and loads
xclb n2n n2p sky130_fd_pr__cap_mim_m3_1 w=35.45 l=35.45 $ other half of L2
xc3a outp outn sky130_fd_pr__cap_mim_m3_1 w=38.81 l=38.81 $ C3 7.3 pF total, about 1.2 pF from one cell output, loads and the next stage
xc3b outn outp sky130_fd_pr__cap_mim_m3_1 w=38.81 l=38.81 $ other half of C3
xc2p n1p outp sky130_fd_pr__cap_mim_m3_1 w=20.80 l=20.80 $ twice C2 (0.44 pF) on each side gives the floating C2
xc2n n1n outn sky130_fd_pr__cap_mim_m3_1 w=20.80 l=20.80 $ same as xc2p

* CMFB COMPENSATION
xcg1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF per side compensates the CMFB loop
xcg1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ same as xcg1p
xcg2p n2p vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ same as xcg1p
xcg2n n2n vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ same as xcg1p
xcg3p outp vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ same as xcg1p, with the next stage adding its own
xcg3n outn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ same as xcg3p
* Node 2 has one cell, and its common mode also returns through the common-mode
* gain of ota_1 and ota_3 and then ota_2. At 1.62 V and 85 C that path lifts the
* loop's crossover from about 3 to 5.7 MHz. A second cell's worth of Miller
* capacitance to the trim gates brings it back below 2.5 MHz.
xcm2p n2p vcmfb2 sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF, as the cell's own XC_cmfb
xcm2n n2n vcmfb2 sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ same as xcm2p

* WIRE LOAD
cw_n1p n1p vss 30f
cw_n1n n1n vss 30f
cw_n2p n2p vss 25f
cw_n2n n2n vss 25f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_vcmfb1 vcmfb1 vss 20f
cw_vcmfb2 vcmfb2 vss 15f
cw_vcmfb3 vcmfb3 vss 15f
.ends
