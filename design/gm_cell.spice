* HALF CELL
* The triode pair is drawn in the cell's common-centroid quad, so it is not part of
* the half. drain, pnode, a1s and a1m are ports only for the wire loads of gm_cell.
.subckt gm_half_devices out vctrl a1_out casc_gate vdp vcmfb drain pnode a1s a1m vbp vbc vdd vss

* REGULATED CASCODE
XMC out casc_gate drain vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for gm, its gate cap is the RGC dominant pole
* When vctrl is near 0 at power-up, the mirror must sink half the A1 tail with its gate below a1s.
* Otherwise a1_out rises, the cascode turns on and the master has gain with no vctrl, which holds vtune down.
XA_tail a1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight vbp units, A1 thermal noise
XA_ref a1m vctrl a1s a1s sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ near weak inversion for gm per current, area for offset
XA_in a1_out drain a1s a1s sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ same as XA_ref
XA_md a1m a1m vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low W/L for noise, lvt so it can sink the whole A1 tail
XA_mo a1_out a1m vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XA_md

* LOAD
XP_cas out vbc pnode vdd sky130_fd_pr__pfet_01v8_lvt w=450 l=1.5 ad=130.5 as=130.5 pd=900.58 ps=900.58 $ low Vov for the top of the stack, l=1.5 for the output resistance at fast_hot
XP_load pnode vdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ about three quarters of the side current
XP_trim pnode vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ about a quarter, the CMFB range

* CMFB MILLER CAPACITOR
* It sits across the trim, not in cmfb_amp, so that a break at the trim gates cuts every
* path of the CMFB loop. The trim gates of one cell must be one AC net, or this capacitor
* couples the differential output into the trims.
XC_cmfb out vcmfb sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF splits the CMFB poles

* RGC COMPENSATION
XC_rgc casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds the RGC loop near 60 deg with the wider A1 pair
.ends gm_half_devices

* CELL
* The inner nets are ports only for the wire loads of gm_cell. The drawn master
* connects them to nets of its own.
.subckt gm_cell_devices ina_p ina_n inb_p inb_n out_p out_n vctrl vdp vcmfb_p vcmfb_n vbn vbp vbc vbt vdd vss
+ tail gate_n gate_p drain_n drain_p pnode_n pnode_p a1s_n a1s_p a1m_n a1m_p
Xhalf_n out_n vctrl gate_n gate_n vdp vcmfb_n drain_n pnode_n a1s_n a1m_n vbp vbc vdd vss gm_half_devices
Xhalf_p out_p vctrl gate_p gate_p vdp vcmfb_p drain_p pnode_p a1s_p a1m_p vbp vbc vdd vss gm_half_devices

* TRIODE QUAD
XT_an drain_n ina_p tail tail sky130_fd_pr__nfet_01v8_lvt w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ W/L 6 tunes to Vds near 0.2 V at fast_hot, which cuts the A1 noise gain 2a/Vds; l=1.5 for flicker
XT_bn drain_n inb_p tail tail sky130_fd_pr__nfet_01v8_lvt w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as XT_an
XT_ap drain_p ina_n tail tail sky130_fd_pr__nfet_01v8_lvt w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as XT_an
XT_bp drain_p inb_n tail tail sky130_fd_pr__nfet_01v8_lvt w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same as XT_an

* TAIL
XM_tail tail vbt vss vss sky130_fd_pr__nfet_01v8 w=768 l=1 nf=48 ad=111.36 as=116.0 pd=781.92 ps=814.5 $ 48 vbt units, sets the triode margin at slow_cold
.ends gm_cell_devices

* CELL WITH WIRE LOADS
.subckt gm_cell ina_p ina_n inb_p inb_n out_p out_n vctrl vdp vcmfb_p vcmfb_n vbn vbp vbc vbt vdd vss
Xdevices ina_p ina_n inb_p inb_n out_p out_n vctrl vdp vcmfb_p vcmfb_n vbn vbp vbc vbt vdd vss
+ tail gate_n gate_p drain_n drain_p pnode_n pnode_p a1s_n a1s_p a1m_n a1m_p gm_cell_devices
Cw_tail tail vss 20f
Cw_gate_n gate_n vss 13f
Cw_gate_p gate_p vss 13f
Cw_drain_n drain_n vss 15f
Cw_drain_p drain_p vss 15f
Cw_pnode_n pnode_n vss 13f
Cw_pnode_p pnode_p vss 13f
Cw_a1s_n a1s_n vss 13f
Cw_a1s_p a1s_p vss 13f
Cw_a1m_n a1m_n vss 13f
Cw_a1m_p a1m_p vss 13f
.ends gm_cell
