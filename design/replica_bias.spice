.subckt replica_bias vcm vctrl vdp load_gate vbn vbp vbc vbt vdd vss

* QUARTER HALF CELL
XT_a rdrain vcm rtail rtail sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.5 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ quarter of the cell triode pair
XT_b rdrain vcm rtail rtail sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1.5 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ same as XT_a
XM_tail rtail vbt vss vss sky130_fd_pr__nfet_01v8 w=108 l=1 nf=4 ad=15.66 as=23.49 pd=109.16 ps=163.74 $ quarter of half the cell tail
XMC rout rgate rdrain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of the cell cascode
XP_cas rout vbc rpnode vdd sky130_fd_pr__pfet_01v8_lvt w=225 l=1.5 ad=65.25 as=65.25 pd=450.58 ps=450.58 $ quarter of the cell cascode
XP_load rpnode load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.60 as=69.60 pd=480.58 ps=480.58 $ quarter of the cell load
* The trim copy shares the load gate. Cell trims have the load's length and density, so
* every CMFB amplifier settles with its output near vdp, in the middle of its range.
XP_trim rpnode load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ quarter of the cell trim

* REPLICA A1
XA_tail a1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one vbp unit, offset is taken up by the CMFB
XA_ref a1m vctrl a1s a1s sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ quarter of the cell A1
XA_in rgate rdrain a1s a1s sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same as XA_ref
XA_md a1m a1m vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the cell A1
XA_mo rgate a1m vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XA_md

* A3
XB_x b3m rout b3s b3s sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small overdrive, so that vdp follows vctrl closely while the loop tunes from a rail
XB_r vdp vcm b3s b3s sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XB_x
XB_tail b3s vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three NMOS units, so that vdp slews the 130 pF of load gates while the loop tunes
XB_md b3m b3m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ output reaches vdd less 0.15 V at fast_hot
XB_mo vdp b3m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as XB_md

* POLE SPLITTING
* The capacitor goes to load_gate, not vdp, so that a break between the two cuts both
* paths of the loop.
XC_c rout load_gate sky130_fd_pr__cap_mim_m3_1 w=76 l=76 $ 12 pF sets the bandwidth with the stronger A3, 48 deg at worst

* WIRE LOAD
Cw_rdrain rdrain vss 14f
Cw_rtail rtail vss 14f
Cw_rout rout vss 14f
Cw_rgate rgate vss 13f
Cw_rpnode rpnode vss 14f
Cw_a1s a1s vss 13f
Cw_a1m a1m vss 13f
Cw_b3m b3m vss 13f
Cw_b3s b3s vss 13f
.ends replica_bias
