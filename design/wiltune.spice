* wiltune top level: bias, replica bias, tuning core and slave ladder

.include design/tuning_core.spice
.include design/ladder.spice

.subckt wiltune inp inn outp outn refp refn ibias vcm vtune vctrl vdd vss
xbias ibias vcm vbn vbp vbc vbt vdd vss bias
xreplica vcm vctrl vdp vdp vbn vbp vbc vbt vdd vss replica_bias
xcore refp refn vtune vctrl vcm vdp vbn vbp vbc vbt vdd vss tuning_core
xladder inp inn outp outn vctrl vdp vcm vbn vbp vbc vbt vdd vss ladder
.ends
