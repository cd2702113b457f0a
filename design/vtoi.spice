* The inner nets after vss are ports only for the wire loads of vtoi.
.subckt vtoi_devices a_out a_ref b_out b_ref vtune vctrl vbn vbp vdd vss
+ tail1 tail2 x y px py po pm ny nm no vcp vcn

* INPUT PAIRS
* Each pair compares like with like (out with out, ref with ref), so both pairs sit
* near balance at lock and a gm mismatch between them adds no error.
XM1 x b_out tail1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for the 1.11 V input at slow_cold, 160 um2 for offset
XM2 y a_out tail1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM1
XM3 y b_ref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM1
XM4 x a_ref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM1
XMt1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, 10 uA
XMt2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, 10 uA

* PMOS LOADS
XMpx px x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ lvt keeps x above the input gates less Vt
XMcx x vcp px vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode holds XMpx at the output's Vds
XMpy py y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMpx
XMcy y vcp py vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XMcx

* SOURCE BRANCH
XMpo po x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 1:1 copy of XMpx
XMco vtune vcp po vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ output cascode

* SINK BRANCH
XMpm pm y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 1:1 copy of XMpy
XMcm ny vcp pm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
XMcn ny vcn nm vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode holds XMnm at the output's Vds
XMnm nm ny vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ standard Vt matches better
XMno no ny vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy of XMnm
XMcno vtune vcn no vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode

* CASCODE BIAS
XMbp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, Vsg above the cascode by a saturation margin
XMbps vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, 10 uA
XMbn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, Vgs above the cascode by a saturation margin
XMbns vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, 10 uA

* LOOP CAPACITOR
XCloop vtune vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ 40 pF

* CONTROL FOLLOWER
XMf vdd vtune vctrl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps vtune near 0.9 V at lock
XMfs vctrl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, 10 uA
.ends vtoi_devices

* WITH WIRE LOADS
.subckt vtoi a_out a_ref b_out b_ref vtune vctrl vbn vbp vdd vss
Xdevices a_out a_ref b_out b_ref vtune vctrl vbn vbp vdd vss
+ tail1 tail2 x y px py po pm ny nm no vcp vcn vtoi_devices
Cw_tail1 tail1 vss 13f
Cw_tail2 tail2 vss 13f
Cw_x x vss 17f
Cw_y y vss 17f
Cw_px px vss 12f
Cw_py py vss 12f
Cw_po po vss 12f
Cw_pm pm vss 12f
Cw_ny ny vss 14f
Cw_nm nm vss 12f
Cw_no no vss 12f
Cw_vcp vcp vss 17f
Cw_vcn vcn vss 14f
Cw_vtune vtune vss 14f
Cw_vctrl vctrl vss 12f
.ends vtoi
