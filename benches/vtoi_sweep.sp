.title V-to-I converter, static error, G_vi and slew
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/rectifier.spice
.include design/vtoi.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsweep_supply vdd vdd_sweep 0
Ibn vdd vbn 10u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp 0 10u
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT LEVELS
* An idle rectifier sets the levels at each corner, and out is moved 25 mV below ref,
* the rectified mean at the 100 mV reference amplitude.
Vcm cm 0 {0.625*vdd}
Xlevel cm cm level_out level_ref vbp vdd 0 rectifier
Vmean_a a_out level_out -25m
Vmean_b b_out level_out -25m
Vdiff b_out_diff b_out 0

* STATIC ERROR AND G_VI
Vtune tune_sweep 0 0.9
Xsweep a_out level_ref b_out_diff level_ref tune_sweep ctrl_sweep vbn vbp vdd_sweep 0 vtoi
Cctrl_sweep ctrl_sweep 0 2p

* SLEW FROM EITHER RAIL
* One pair is driven 200 mV apart so that its whole tail reaches the output.
Vup_diff b_out_up b_out 0.2
Vup tune_up 0 0
Xup a_out level_ref b_out_up level_ref tune_up ctrl_up vbn vbp vdd 0 vtoi
Cctrl_up ctrl_up 0 2p
Vdown_diff b_out_down b_out -0.2
Vdown tune_down vdd 0
Xdown a_out level_ref b_out_down level_ref tune_down ctrl_down vbn vbp vdd 0 vtoi
Cctrl_down ctrl_down 0 2p

.control
set num_threads=1

* OPERATING POINT
op
let slew_up = i(vup)*1e6
let slew_down = -i(vdown)*1e6
let vtoi_current = abs(i(vsweep_supply))*1e6
let input_out = v(a_out)
let input_ref = v(level_ref)
let ctrl = v(ctrl_sweep)
echo "slew_up_ua = $&slew_up"
echo "slew_down_ua = $&slew_down"
echo "vtoi_current_ua = $&vtoi_current"
echo "input_out_v = $&input_out"
echo "input_ref_v = $&input_ref"
echo "vctrl_at_0p9_v = $&ctrl"

* STATIC ERROR
dc Vtune 0.7 1.1 0.01
let error = abs(i(vtune))
let static_error = vecmax(error)*1e9
echo "static_error_na = $&static_error"

* G_VI
dc Vdiff -0.001 0.001 0.002
let current = i(vtune)
let gvi = (current[1] - current[0])/0.002*1e6
echo "gvi_us = $&gvi"

* INPUT OFFSET
* the input difference at which the output current is zero, with vtune at 0.9 V
dc Vdiff -0.01 0.01 0.0001
let current_offset = i(vtune)
meas dc offset_v when current_offset=0
let vtoi_offset_mv = offset_v*1e3
echo "vtoi_offset_mv = $&vtoi_offset_mv"
.endc

.end
