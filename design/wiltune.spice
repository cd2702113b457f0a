* wiltune top level: bias, replica bias, tuning core and slave ladder

.include design/tuning_core.spice
.include design/ladder.spice

.subckt wiltune inp inn outp outn refp refn ibias vcm vtune vctrl vdd vss
xbias ibias vcm vbn vbp vbc vbt vdd vss bias
xreplica vcm vctrl vdp vdp vbn vbp vbc vbt vdd vss replica_bias
xcore refp refn vtune vctrl vcm vdp vbn vbp vbc vbt vdd vss
+ master_gatep master_gaten master_outp master_outn master_vcmfb master_trimp master_trimn servo_integ
+ rect_a_out rect_a_ref rect_b_out rect_b_ref tuning_core
xladder inp inn outp outn vctrl vdp vcm vbn vbp vbc vbt vdd vss vcmfb1 vcmfb2 vcmfb3 vcmfb1 vcmfb2 vcmfb3 ladder
.ends
