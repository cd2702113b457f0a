* src_p, src_n and dsum are ports only for the wire loads of cmfb_amp
.subckt cmfb_amp_devices sense_p sense_n vcm vcmfb vbn vdd vss src_p src_n dsum

* SENSE PAIRS
XS_p dsum sense_p src_p src_p sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Vov near 0.27 V keeps 0.23 V swing linear, area for offset
XR_p vcmfb vcm src_p src_p sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XS_p
XS_n dsum sense_n src_n src_n sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XS_p
XR_n vcmfb vcm src_n src_n sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XS_p
XT_p src_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit
XT_n src_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit

* MIRROR
XM_d dsum dsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ near the load's density, so dsum sits near vcmfb and the systematic offset stays under 1.3 mV
XM_o vcmfb dsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ same as XM_d
.ends cmfb_amp_devices

* WITH WIRE LOADS
.subckt cmfb_amp sense_p sense_n vcm vcmfb vbn vdd vss
Xdevices sense_p sense_n vcm vcmfb vbn vdd vss src_p src_n dsum cmfb_amp_devices
Cw_src_p src_p vss 14f
Cw_src_n src_n vss 14f
Cw_dsum dsum vss 14f
.ends cmfb_amp
