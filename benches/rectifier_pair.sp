.title rectifier pair at the amplitude and drive of lock, rectified mean against amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/rectifier.spice

.param scale_b=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Va_supply vdd vdd_a 0
Vb_supply vdd vdd_b 0
Ibp vbp 0 10u
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRIVE OF RECTIFIER A
* The reference reaches A as it reaches the master gates: 50 ohm, the 20 pF kit
* coupling capacitor and 125 kohm to vcm, with the master's gate load alongside.
.param cm_level={0.649*vdd}
Vcm cm 0 {cm_level}
Vref_p ref_src_p 0 dc {cm_level} sin({cm_level} 0.1 1meg)
Vref_n ref_src_n 0 dc {cm_level} sin({cm_level} -0.1 1meg)
Rref_p ref_src_p ref_p 50
Rref_n ref_src_n ref_n 50
XCac_p ref_p sig_a_p sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCac_n ref_n sig_a_n sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRac_p sig_a_p cm 0 sky130_fd_pr__res_high_po_0p35 l=125
XRac_n sig_a_n cm 0 sky130_fd_pr__res_high_po_0p35 l=125
Cgate_p sig_a_p 0 0.23p
Cgate_n sig_a_n 0 0.23p

* DRIVE OF RECTIFIER B
* At 1 MHz the master output is a current into C_m, which each side sees as about
* 78 pF to a virtual ground. B gets the amplitude of lock, stepped for the slope.
Vb_p src_b_p cm sin(0 {0.090*scale_b} 1meg)
Vb_n src_b_n cm sin(0 {-0.090*scale_b} 1meg)
Cout_p src_b_p drive_b_p 78p
Cout_n src_b_n drive_b_n 78p
Rout_p drive_b_p cm 500k
Rout_n drive_b_n cm 500k
Vin_b drive_b_p sig_b_p 0
Vin_bn drive_b_n sig_b_n 0

* RECTIFIERS
Xa sig_a_p sig_a_n a_out a_ref vbp vdd_a 0 rectifier
Xb sig_b_p sig_b_n b_out b_ref vbp vdd_b 0 rectifier

.control
set num_threads=1
save a_out a_ref b_out b_ref sig_a_p sig_a_n sig_b_p sig_b_n va_supply#branch vin_b#branch

* SWEEP OF B
* The couplings and low-pass filters settle within 30 us. Each mean is taken over
* the last 10 reference periods.
foreach scale 0.98 1 1.02
  alterparam scale_b=$scale
  reset
  tran 5n 40u 0 5n
  let diff_a = v(a_out) - v(a_ref)
  let diff_b = v(b_out) - v(b_ref)
  let in_a = v(sig_a_p) - v(sig_a_n)
  let in_b = v(sig_b_p) - v(sig_b_n)
  meas tran mean_a avg diff_a from=30u to=40u
  meas tran mean_b avg diff_b from=30u to=40u
  meas tran rms_a rms in_a from=30u to=40u
  meas tran rms_b rms in_b from=30u to=40u
end

* FIGURES
* Each amplitude is per side. The offset is B's mean brought to A's amplitude
* along B's own slope, less A's mean, with its sign.
let amp_a = tran2.rms_a*sqrt(2)/2*1e3
let amp_b_98 = tran1.rms_b*sqrt(2)/2*1e3
let amp_b_100 = tran2.rms_b*sqrt(2)/2*1e3
let amp_b_102 = tran3.rms_b*sqrt(2)/2*1e3
let mean_98 = tran1.mean_b*1e3
let mean_100 = tran2.mean_b*1e3
let mean_102 = tran3.mean_b*1e3
let mean_ref = tran2.mean_a*1e3
let slope_b = (mean_102 - mean_98)/(amp_b_102 - amp_b_98)
let k_rect = abs(slope_b)
let pair_error = mean_100 - slope_b*(amp_b_100 - amp_a) - mean_ref
echo "gate_amplitude_mv = $&amp_a"
echo "amplitude_b_mv = $&amp_b_100"
echo "mean_98_mv = $&mean_98"
echo "mean_100_mv = $&mean_100"
echo "mean_102_mv = $&mean_102"
echo "mean_ref_mv = $&mean_ref"
echo "k_rect = $&k_rect"
echo "pair_error_mv = $&pair_error"

* LEVELS, LOAD AND CURRENT
setplot tran2
meas tran out_dc avg v(a_out) from=30u to=40u
meas tran ref_dc avg v(a_ref) from=30u to=40u
meas tran supply avg va_supply#branch from=30u to=40u
let rect_current = abs(supply)*1e6
echo "out_dc_v = $&out_dc"
echo "ref_dc_v = $&ref_dc"
echo "rect_current_ua = $&rect_current"
linearize v(sig_b_p) vin_b#branch
fourier 1meg vin_b#branch v(sig_b_p)
let load = mag(fourier11[1][1])/(2*pi*1e6*mag(fourier12[1][1]))*1e12
echo "input_load_pf = $&load"
.endc

.end
