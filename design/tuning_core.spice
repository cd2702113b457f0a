* Tuning core: master integrator, rectifier pair and V-to-I converter

.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/servo.spice
.include design/rectifier.spice
.include design/vtoi.spice
.include design/master_integrator.spice

* Every net that a testbench probes or holds is a port, so that it is one named net
* in the schematic and in the extraction.
.subckt tuning_core refp refn vtune vctrl vcm vdp vbn vbp vbc vbt vdd vss
+ gatep gaten outp outn vcmfb trimp trimn integ a_out a_ref b_out b_ref
xmaster refp refn gatep gaten outp outn vcmfb trimp trimn integ vcm vctrl vdp vbn vbp vbc vbt vdd vss master_integrator

* RECTIFIERS
* A reads the master gates after the reference coupling, B the master output,
* so the coupling loss is common to both
xrect_a gatep gaten a_out a_ref vbp vdd vss a_in_p a_in_n a_mid a_nd a_pd a_rect a_level rectifier_devices
xrect_b outp outn b_out b_ref vbp vdd vss b_in_p b_in_n b_mid b_nd b_pd b_rect b_level rectifier_devices

* LOOP
xvtoi a_out a_ref b_out b_ref vtune vctrl vbn vbp vdd vss
+ tail1 tail2 x y px py po pm ny nm no vcp vcn vtoi_devices
.ends tuning_core
