.title wiltune tuning core settling from either rail, with its neighbours as schematics

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/replica_bias.spice
.include design/bias.spice
.include design/rectifier.spice
.include design/vtoi.spice
.include design/servo.spice
.include design/tuning_core.spice
.include design/ladder.spice

.param vdd=1.8
.param start_level=0

* SUPPLY AND BIAS
vsupply vdd 0 dc {vdd}
ibias vdd ibias 10u
ribias vdd ibias 20meg

* REFERENCE
* 1 MHz, 400 mVpp differential, from a 50 ohm source, centred on vcm
.param ref_dc={0.649*vdd}
vrefp refsp 0 dc {ref_dc} sin({ref_dc} 0.1 1meg 1u)
vrefn refsn 0 dc {ref_dc} sin({ref_dc} -0.1 1meg 1u)
rrefp refsp refp 50
rrefn refsn refn 50

* NEIGHBOURS
xbias ibias vcm vbn vbp vbc vbt vdd 0 bias
xreplica vcm vctrl vdp vdp vbn vbp vbc vbt vdd 0 replica_bias
xcore refp refn vtune vctrl vcm vdp vbn vbp vbc vbt vdd 0
+ master_gatep master_gaten master_outp master_outn master_vcmfb master_trimp master_trimn servo_integ
+ rect_a_out rect_a_ref rect_b_out rect_b_ref tuning_core

* NEXT STAGE
* the slave ladder loads vctrl, vdp and the biases, quiet at the common mode
rsigp vcm inp 1k
rsign vcm inn 1k
xladder inp inn outp outn vctrl vdp vcm vbn vbp vbc vbt vdd 0 vcmfb1 vcmfb2 vcmfb3 vcmfb1 vcmfb2 vcmfb3 ladder
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* vtune starts at a rail; the operating point is solved with it held there
.ic v(vtune)={start_level*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl)
tran 5n 150u 0 10n
wrdata settle.txt v(vctrl)
.endc
.end
