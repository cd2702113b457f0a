* Tuning core: master integrator, rectifier pair and V-to-I converter

.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/servo.spice
.include design/rectifier.spice
.include design/vtoi.spice
.include design/master_integrator.spice

.subckt tuning_core refp refn vtune vctrl vcm vdp vbn vbp vbc vbt vdd vss
xmaster refp refn gatep gaten outp outn vcm vctrl vdp vbn vbp vbc vbt vdd vss master_integrator

* RECTIFIERS
* A reads the master gates after the reference coupling, B the master output,
* so the coupling loss is common to both
xrect_a gatep gaten a_out a_ref vbp vdd vss rectifier
xrect_b outp outn b_out b_ref vbp vdd vss rectifier

* LOOP
xvtoi a_out a_ref b_out b_ref vtune vctrl vbn vbp vdd vss vtoi
.ends
