.subckt bias ibias vcm vbn vbp vbc vbt vdd vss

* REFERENCE
XN_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit
* vbn feeds gates only, so the filter resistor carries no current and vbn equals the diode voltage.
XR_vbn ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm
XC_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, keeps ibias pin noise off the tails

* PMOS UNIT
XN_p vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit
XP_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit

* TAIL BIAS
XP_t vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit
XN_t vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one tail unit

* CASCODE BIAS
XN_c vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit
XP_c vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ W/L leaves the load 50 to 82 mV above Vdsat at the five corners and at ff, 1.98 V, -40 C, for DC gain, and gives the cascode the rest

* COMMON MODE
* The divider returns to an lvt diode instead of vss, so that vcm follows the threshold
* of the triode devices. ss at -40 C needs vcm about 55 mV higher than ff at 85 C,
* where the PMOS load and cascode need the room.
XR_top1 vdd t1 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ 37.5 um above vcm and 36 um below put vcm 0.46 of the way from the diode to vdd
XR_top2 t1 t2 vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ same as XR_top1
XR_top3 t2 vcm vss sky130_fd_pr__res_high_po_0p35 l=12.5 $ same as XR_top1
XR_bot1 vcm b1 vss sky130_fd_pr__res_high_po_0p35 l=9 $ 9 um units below vcm, four in series
XR_bot2 b1 b2 vss sky130_fd_pr__res_high_po_0p35 l=9 $ same as XR_bot1
XR_bot3 b2 b3 vss sky130_fd_pr__res_high_po_0p35 l=9 $ same as XR_bot1
XR_bot4 b3 vcmd vss sky130_fd_pr__res_high_po_0p35 l=9 $ same as XR_bot1
XN_cm vcmd vcmd vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ triode device's type and length, near weak inversion at the 14 uA of the divider
XC_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF against the 20 kohm divider

* WIRE LOAD
Cw_t1 t1 vss 12f
Cw_t2 t2 vss 12f
Cw_b1 b1 vss 12f
Cw_b2 b2 vss 12f
Cw_b3 b3 vss 12f
Cw_vcmd vcmd vss 12f
.ends bias
