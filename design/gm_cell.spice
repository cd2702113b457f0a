* HALF CELL
.subckt gm_half in_a in_b out vctrl a1_out casc_gate vdp vcmfb tail vbp vbc vdd vss

* TRIODE PAIR
XT_a drain in_a tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 8 gives 250 uS near Vds 0.11 V, L of 1 trades Vt against Cgd
XT_b drain in_b tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XT_a

* REGULATED CASCODE
XMC out casc_gate drain vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for gm, its gate cap is the RGC dominant pole
XA_tail a1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four vbp units
XA_ref a1m vctrl a1s a1s sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ weak inversion, small source node keeps the RGC pole high
XA_in a1_out drain a1s a1s sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as XA_ref
XA_md a1m a1m vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long L keeps mirror flicker noise below the input pair's
XA_mo a1_out a1m vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XA_md

* LOAD
XP_cas out vbc pnode vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ low Vov for the top of the stack
XP_load pnode vdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ about three quarters of the side current
XP_trim pnode vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ about a quarter, the CMFB range

* CMFB MILLER CAPACITOR
* It sits across the trim, not in cmfb_amp, so that a break at the trim gates cuts every
* path of the CMFB loop. The trim gates of one cell must be one AC net, or this capacitor
* couples the differential output into the trims.
XC_cmfb out vcmfb sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF splits the CMFB poles

* WIRE LOAD
Cw_drain drain vss 15f
Cw_pnode pnode vss 13f
Cw_a1s a1s vss 13f
Cw_a1m a1m vss 13f
.ends gm_half

* CELL
.subckt gm_cell ina_p ina_n inb_p inb_n out_p out_n vctrl vdp vcmfb_p vcmfb_n vbn vbp vbc vbt vdd vss
Xhalf_n ina_p inb_p out_n vctrl gate_n gate_n vdp vcmfb_n tail vbp vbc vdd vss gm_half
Xhalf_p ina_n inb_n out_p vctrl gate_p gate_p vdp vcmfb_p tail vbp vbc vdd vss gm_half
XM_tail tail vbt vss vss sky130_fd_pr__nfet_01v8 w=576 l=1 nf=36 ad=83.52 as=88.16 pd=586.44 ps=619.02 $ 36 vbt units, saturated near 0.1 V

* WIRE LOAD
Cw_tail tail vss 20f
Cw_gate_n gate_n vss 13f
Cw_gate_p gate_p vss 13f
.ends gm_cell
