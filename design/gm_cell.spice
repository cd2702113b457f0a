* HALF CELL
* The triode pair is drawn in the cell's common-centroid quad, so it is not part of
* the half. drain, pnode, a1s, a1m, a1md and a1mo are ports only for the wire loads of gm_cell.
.subckt gm_half_devices out vctrl a1_out casc_gate vdp vcmfb drain pnode a1s a1m a1md a1mo vbp vbc vdd vss

* REGULATED CASCODE
XMC out casc_gate drain vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for gm, its gate cap is the RGC dominant pole
* When vctrl is near 0 at power-up, the mirror must sink half the A1 tail with its gate below a1s.
* Otherwise a1_out rises, the cascode turns on and the master has gain with no vctrl, which holds vtune down.
XA_tail a1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ seven vbp units, A1 thermal noise
XA_ref a1m vctrl a1s a1s sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116.00 as=116.00 pd=800.58 ps=800.58 $ wide for gm per current at -40 C, area for offset
XA_in a1_out drain a1s a1s sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116.00 as=116.00 pd=800.58 ps=800.58 $ same as XA_ref
XA_md a1m a1m a1md vss sky130_fd_pr__nfet_01v8_lvt w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ W/L 4.5 keeps a1m 0.2 V below a1s at ff, 1.62 V, 85 C; lvt so it can sink the whole A1 tail
XA_mo a1_out a1m a1mo vss sky130_fd_pr__nfet_01v8_lvt w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ same as XA_md
XA_rd a1md vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ 8 kohm degeneration lowers the mirror's noise current, for the noise at ff, 1.98 V, -40 C
XA_ro a1mo vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ same as XA_rd

* LOAD
XP_cas out vbc pnode vdd sky130_fd_pr__pfet_01v8_lvt w=900 l=1.5 ad=261.0 as=261.0 pd=1800.58 ps=1800.58 $ Vdsat near 0.15 V at ff, 1.62 V, 85 C leaves room for the 0.22 V output peak; l=1.5 for output resistance
XP_load pnode vdp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=2 ad=278.40 as=278.40 pd=1920.58 ps=1920.58 $ about three quarters of the side current; l=2 for output resistance and linearity only 60 mV above Vdsat
XP_trim pnode vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=2 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ about a quarter, the CMFB range

* CMFB MILLER CAPACITOR
* It sits across the trim, not in cmfb_amp, so that a break at the trim gates cuts every
* path of the CMFB loop. The trim gates of one cell must be one AC net, or this capacitor
* couples the differential output into the trims.
XC_cmfb out vcmfb sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF splits the CMFB poles

* RGC COMPENSATION
XC_rgc casc_gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds the RGC loop near 65 deg
.ends gm_half_devices

* CELL
* The inner nets are ports only for the wire loads of gm_cell. The drawn master
* connects them to nets of its own.
.subckt gm_cell_devices ina_p ina_n inb_p inb_n out_p out_n vctrl vdp vcmfb_p vcmfb_n vbn vbp vbc vbt vdd vss
+ tail gate_n gate_p drain_n drain_p pnode_n pnode_p a1s_n a1s_p a1m_n a1m_p a1md_n a1md_p a1mo_n a1mo_p
Xhalf_n out_n vctrl gate_n gate_n vdp vcmfb_n drain_n pnode_n a1s_n a1m_n a1md_n a1mo_n vbp vbc vdd vss gm_half_devices
Xhalf_p out_p vctrl gate_p gate_p vdp vcmfb_p drain_p pnode_p a1s_p a1m_p a1md_p a1mo_p vbp vbc vdd vss gm_half_devices

* TRIODE QUAD
XT_an drain_n ina_p tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ W/L 4.7 tunes Vds to 0.115 V at ff, 1.62 V, -40 C, low C, where the A1 noise gain 2a/Vds is highest; l=1.5 for flicker
XT_bn drain_n inb_p tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XT_an
XT_ap drain_p ina_n tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XT_an
XT_bp drain_p inb_n tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XT_an

* TAIL
XM_tail tail vbt vss vss sky130_fd_pr__nfet_01v8 w=864 l=1 nf=54 ad=125.28 as=129.92 pd=879.66 ps=912.24 $ 54 vbt units, sets the triode margin at slow_cold
.ends gm_cell_devices

* CELL WITH WIRE LOADS
.subckt gm_cell ina_p ina_n inb_p inb_n out_p out_n vctrl vdp vcmfb_p vcmfb_n vbn vbp vbc vbt vdd vss
Xdevices ina_p ina_n inb_p inb_n out_p out_n vctrl vdp vcmfb_p vcmfb_n vbn vbp vbc vbt vdd vss
+ tail gate_n gate_p drain_n drain_p pnode_n pnode_p a1s_n a1s_p a1m_n a1m_p a1md_n a1md_p a1mo_n a1mo_p gm_cell_devices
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
Cw_a1md_n a1md_n vss 12f
Cw_a1md_p a1md_p vss 12f
Cw_a1mo_n a1mo_n vss 12f
Cw_a1mo_p a1mo_p vss 12f
.ends gm_cell
