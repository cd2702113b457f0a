.title wiltune power-up tuning, then AC response with vtune held

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/replica_bias.spice
.include design/bias.spice
.include design/rectifier.spice
.include design/vtoi.spice
.include design/servo.spice
.include design/wiltune.spice

.param vdd=1.8
.param supply_start=0
.param input_cm_offset=0

.include benches/harness.spice

* SIGNAL SOURCE
* 2 kohm differential, common mode from the vcm pin plus input_cm_offset
vsigcm sigcm vcm dc {input_cm_offset}
vsigp sigp sigcm dc 0 ac 0.5
vsign sign sigcm dc 0 ac 0.5 180
rsigp sigp inp 1k
rsign sign inn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POWER-UP TUNING
* 150 us leaves margin over the slowest settling seen with a master offset (85 us)
save v(vtune) v(vctrl) v(outp) v(outn) v(vdd) i(vsupply) v(mdc) v(xdut.master_outp) v(xdut.master_outn)
save v(xdut.master_gatep) v(xdut.master_gaten) v(xdut.vdp) v(xdut.master_vcmfb)
save v(xdut.xladder.vcmfb1) v(xdut.xladder.vcmfb2) v(xdut.xladder.vcmfb3)
tran 5n 150u 0 10n
meas tran vtune_settled avg v(vtune) from=145u to=150u
meas tran vctrl_settled avg v(vctrl) from=145u to=150u
meas tran isupply avg i(vsupply) from=145u to=150u
meas tran vsupply_avg avg v(vdd) from=145u to=150u
let power_mw = -isupply*vsupply_avg*1e3
let master_diff = v(xdut.master_outp)-v(xdut.master_outn)
meas tran master_dc avg master_diff from=145u to=150u
let master_dc_size = abs(v(mdc))
meas tran master_peak max master_dc_size from=0 to=150u
let master_dc_mv = abs(master_dc)*1e3
let master_peak_mv = master_peak*1e3
wrdata vctrl.txt v(vctrl)
echo "vctrl_v = $&vctrl_settled"
echo "power_mw = $&power_mw"
echo "master_dc_mv = $&master_dc_mv"
echo "master_peak_mv = $&master_peak_mv"

* HOLD AND OPERATING POINT
alter vhold dc = $&vtune_settled
alter rhold 1
op
let gd_us = @m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let vds_v = @m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_margin_v = @m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[vth]-vds_v
let trim_1_mv = (v(xdut.xladder.vcmfb1)-v(xdut.vdp))*1e3
let trim_2_mv = (v(xdut.xladder.vcmfb2)-v(xdut.vdp))*1e3
let trim_3_mv = (v(xdut.xladder.vcmfb3)-v(xdut.vdp))*1e3
let trim_master_mv = (v(xdut.master_vcmfb)-v(xdut.vdp))*1e3
echo "gd_us = $&gd_us"
echo "vds_v = $&vds_v"
echo "triode_margin_v = $&triode_margin_v"
echo "trim_1_mv = $&trim_1_mv"
echo "trim_2_mv = $&trim_2_mv"
echo "trim_3_mv = $&trim_3_mv"
echo "trim_master_mv = $&trim_master_mv"

* DIFFERENTIAL RESPONSE
* the reference drives the master in the same run, for its gain at 1 MHz
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac dec 40 10k 200meg
let h = v(outp)-v(outn)
wrdata ac_dm.txt h
let master_gain = mag((v(xdut.master_outp)-v(xdut.master_outn))/(v(xdut.master_gatep)-v(xdut.master_gaten)))
meas ac master_gain_1m find master_gain at=1meg
let master_gain_error_pct = (master_gain_1m-1)*100
echo "master_gain_error_pct = $&master_gain_error_pct"

* COMMON-MODE RESPONSE
alter @vsign[acphase] = 0
ac dec 40 10k 200meg
let h_cm = v(outp)-v(outn)
wrdata ac_cm.txt h_cm
.endc
.end
