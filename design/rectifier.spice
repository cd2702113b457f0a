* The inner nets after vss are ports only for the wire loads of rectifier.
.subckt rectifier_devices sig_p sig_n out ref vbp vdd vss in_p in_n mid nd pd rect level

* INPUT COUPLING
* The gates are biased to vss and swing below it. Standard-Vt followers need the
* lowest gate level to leave the tails in saturation at 1.62 V.
XCc_p sig_p in_p sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, five times the gate load
XCc_n sig_n in_n sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ matches XCc_p
XRb_p in_p vss vss sky130_fd_pr__res_high_po_0p35 l=600 $ 0.6 Mohm, corner near 110 kHz with XRm_p
XRb_n in_n vss vss sky130_fd_pr__res_high_po_0p35 l=600 $ matches XRb_p

* MIDPOINT FOR THE LEVEL FOLLOWER
XRm_p in_p mid vss sky130_fd_pr__res_high_po_0p35 l=600 $ equal pair, no current in normal operation
XRm_n in_n mid vss sky130_fd_pr__res_high_po_0p35 l=600 $ matches XRm_p

* TAIL BIAS
XMb nd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, 10 uA
XMnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit density
XMnm pd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMnd, 5 uA
XMpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for tail matching

* MINIMUM PAIR
XMt rect pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 128 um2, tail ratio sets out - ref
XMp rect in_p vss rect sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 200 um2 and standard Vt for offset, weak inversion for a sharp minimum
XMn rect in_n vss rect sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ matches XMp

* LEVEL FOLLOWER
XMtr level pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMt
XMr1 level mid vss level sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ two copies of XMp give the pair's density at rest
XMr2 level mid vss level sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ second copy

* OUTPUT LOW-PASS
XRf_o rect out vss sky130_fd_pr__res_high_po_0p35 l=530 $ 530 kohm with 2 pF, 150 kHz
XCf_o out vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
XRf_r level ref vss sky130_fd_pr__res_high_po_0p35 l=530 $ matches XRf_o
XCf_r ref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches XCf_o
.ends rectifier_devices

* WITH WIRE LOADS
.subckt rectifier sig_p sig_n out ref vbp vdd vss
Xdevices sig_p sig_n out ref vbp vdd vss in_p in_n mid nd pd rect level rectifier_devices
* The follower sources also carry their n-well to substrate junction.
Cw_in_p in_p vss 14f
Cw_in_n in_n vss 14f
Cw_mid mid vss 14f
Cw_nd nd vss 13f
Cw_pd pd vss 15f
Cw_rect rect vss 120f
Cw_level level vss 200f
Cw_out out vss 12f
Cw_ref ref vss 12f
.ends rectifier
