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

* SERVO HOLD
* open while the loop tunes, then held at its settled mean with vtune. The
* integrator has no DC gain limit of its own, so an operating point with it free
* can fail and fall back to ngspice's transient search.
vservo servo_hold 0 dc 0
rservo servo_hold xdut.servo_integ 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POWER-UP TUNING
* 150 us leaves margin over the slowest settling seen with a master offset (85 us)
save v(vtune) v(vctrl) v(outp) v(outn) v(vdd) i(vsupply) v(mdc) v(xdut.master_outp) v(xdut.master_outn)
save v(xdut.master_gatep) v(xdut.master_gaten) v(xdut.vdp) v(xdut.master_vcmfb)
save v(xdut.vcmfb1) v(xdut.vcmfb2) v(xdut.vcmfb3)
save v(xdut.rect_a_out) v(xdut.rect_a_ref) v(xdut.rect_b_out) v(xdut.rect_b_ref)
save v(xdut.servo_integ) v(xdut.master_trimp) v(xdut.master_trimn) v(sigp) v(sign)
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

* AMPLITUDE COMPARISON AT LOCK
* Each mean is over the last five reference periods. The V-to-I output is zero at
* lock, so its input difference there is its own offset with the sign reversed.
let rect_a = v(xdut.rect_a_ref)-v(xdut.rect_a_out)
let rect_b = v(xdut.rect_b_ref)-v(xdut.rect_b_out)
let gate_diff = v(xdut.master_gatep)-v(xdut.master_gaten)
let vtoi_diff = rect_a-rect_b
meas tran rect_a_lock avg rect_a from=145u to=150u
meas tran rect_b_lock avg rect_b from=145u to=150u
meas tran gate_rms_lock rms gate_diff from=145u to=150u
meas tran vtoi_diff_lock avg vtoi_diff from=145u to=150u
let gate_amplitude_mv = gate_rms_lock*sqrt(2)/2*1e3
let vtoi_input_mv = vtoi_diff_lock*1e3
let rect_a_mv = rect_a_lock*1e3
let rect_b_mv = rect_b_lock*1e3
echo "gate_amplitude_mv = $&gate_amplitude_mv"
echo "rect_a_mv = $&rect_a_mv"
echo "rect_b_mv = $&rect_b_mv"
echo "vtoi_input_mv = $&vtoi_input_mv"
set tran_lock = "$curplot"

* HOLD AND OPERATING POINT
* The supply stays at its final level, so that the later transient starts powered.
meas tran servo_settled avg v(xdut.servo_integ) from=145u to=150u
alter vhold dc = $&vtune_settled
alter rhold 1
alter vservo dc = $&servo_settled
alter rservo 1
let supply_pwl = @vsupply[pwl]
let supply_pwl[1] = vsupply_avg
alter @vsupply[pwl] = supply_pwl
op
let gd_us = @m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let vds_v = @m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[vds]
let triode_margin_v = @m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[vth]-vds_v
let trim_1_mv = (v(xdut.vcmfb1)-v(xdut.vdp))*1e3
let trim_2_mv = (v(xdut.vcmfb2)-v(xdut.vdp))*1e3
let trim_3_mv = (v(xdut.vcmfb3)-v(xdut.vdp))*1e3
let trim_master_mv = (v(xdut.master_vcmfb)-v(xdut.vdp))*1e3
echo "gd_us = $&gd_us"
echo "vds_v = $&vds_v"
echo "triode_margin_v = $&triode_margin_v"
echo "trim_1_mv = $&trim_1_mv"
echo "trim_2_mv = $&trim_2_mv"
echo "trim_3_mv = $&trim_3_mv"
echo "trim_master_mv = $&trim_master_mv"

* HOLD CHECK
* A hold on a misspelt net would make a new, floating node and change nothing, so
* each hold is stepped by 20 mV and must move what it drives: vtune moves vctrl,
* the servo's integrator node moves the master's trim difference.
set hold_plot = "$curplot"
let vctrl_held = v(vctrl)
let trims_held = v(xdut.master_trimp)-v(xdut.master_trimn)
let vtune_back = {$tran_lock}.vtune_settled
let vtune_step = vtune_back+0.02
let servo_back = {$tran_lock}.servo_settled
let servo_step = servo_back+0.02
alter vhold dc = $&vtune_step
op
let vctrl_moved = v(vctrl)
set vtune_plot = "$curplot"
setplot $hold_plot
alter vhold dc = $&vtune_back
alter vservo dc = $&servo_step
op
let trims_moved = v(xdut.master_trimp)-v(xdut.master_trimn)
set servo_plot = "$curplot"
setplot $hold_plot
alter vservo dc = $&servo_back
let vtune_hold_mv = abs({$vtune_plot}.vctrl_moved-vctrl_held)*1e3
let servo_hold_mv = abs({$servo_plot}.trims_moved-trims_held)*1e3
echo "vtune_hold_mv = $&vtune_hold_mv" > hold.txt
echo "servo_hold_mv = $&servo_hold_mv" >> hold.txt

* MASTER GAIN
* the reference alone drives the master, at 1 MHz
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac lin 1 1meg 1meg
let master_gain = mag((v(xdut.master_outp)-v(xdut.master_outn))/(v(xdut.master_gatep)-v(xdut.master_gaten)))
let master_gain_1m = master_gain
let master_gain_error_pct = (master_gain_1m-1)*100
echo "master_gain_error_pct = $&master_gain_error_pct"
set ac_plot = "$curplot"

* DIFFERENTIAL RESPONSE
* 0.5 V on each side in antiphase, with the reference's AC drive off. Each
* response is written with the drive that made it: the output difference, and
* the input difference or mean, so the reader takes both per volt of input.
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
ac dec 40 10k 200meg
let h = v(outp)-v(outn)
let drive = v(sigp)-v(sign)
wrdata ac_dm.txt h drive

* COMMON-MODE RESPONSE
* 0.5 V on each side in phase, which is 0.5 V of common-mode input
alter @vsign[acphase] = 0
ac dec 40 10k 200meg
let h_cm = v(outp)-v(outn)
let drive_cm = (v(sigp)+v(sign))/2
wrdata ac_cm.txt h_cm drive_cm

* RECTIFIED SLOPE
* A second transient with the holds in place and the reference 5% smaller gives
* the slope of rectifier A at the amplitude of lock. It starts from the
* operating point, and the couplings and output filters settle within 20 us.
let ref_p = @vrefp[sin]
let ref_n = @vrefn[sin]
let ref_p[1] = 0.95*ref_p[1]
let ref_n[1] = 0.95*ref_n[1]
alter @vrefp[sin] = ref_p
alter @vrefn[sin] = ref_n
tran 5n 30u 0 10n
let rect_a_small = v(xdut.rect_a_ref)-v(xdut.rect_a_out)
let gate_diff_small = v(xdut.master_gatep)-v(xdut.master_gaten)
meas tran rect_a_step avg rect_a_small from=25u to=30u
meas tran gate_rms_step rms gate_diff_small from=25u to=30u
let gate_step_mv = gate_rms_step*sqrt(2)/2*1e3
let rect_step_mv = rect_a_step*1e3
let rectifier_slope = ({$tran_lock}.rect_a_mv-rect_step_mv)/({$tran_lock}.gate_amplitude_mv-gate_step_mv)
let rectified_mean_mv = rectifier_slope*{$tran_lock}.gate_amplitude_mv

* SHARES OF THE MASTER GAIN ERROR
* The V-to-I offset holds the rectified means apart by vtoi_input_mv at lock. What
* is left of the gain error is the rectifier pair's, in mV at equal amplitudes.
let vtoi_share_pct = -100*{$tran_lock}.vtoi_input_mv/rectified_mean_mv
let rectifier_share_pct = {$ac_plot}.master_gain_error_pct-vtoi_share_pct
let rectifier_pair_mv = rectifier_share_pct/100*rectified_mean_mv
echo "rectifier_slope = $&rectifier_slope"
echo "rectified_mean_mv = $&rectified_mean_mv"
echo "vtoi_share_pct = $&vtoi_share_pct"
echo "rectifier_share_pct = $&rectifier_share_pct"
echo "rectifier_pair_mv = $&rectifier_pair_mv"
.endc
.end
