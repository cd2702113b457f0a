.title rectifier pair, rectified mean against amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/rectifier.spice

.param amp_a=0.1
.param amp_b=0.1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Va_supply vdd vdd_a 0
Vb_supply vdd vdd_b 0
Ibp vbp 0 10u
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE DRIVE
* A 1 kohm source resistance on each side stands for the master's drive.
Vcm cm 0 {0.625*vdd}
Va_p src_a_p cm sin(0 {amp_a} 1meg)
Va_n src_a_n cm sin(0 {-amp_a} 1meg)
Vb_p src_b_p cm sin(0 {amp_b} 1meg)
Vb_n src_b_n cm sin(0 {-amp_b} 1meg)
Ra_p src_a_p sig_a_p 1k
Ra_n src_a_n sig_a_n 1k
Rb_p src_b_p sig_b_p 1k
Rb_n src_b_n sig_b_n 1k

* RECTIFIERS
Xa sig_a_p sig_a_n a_out a_ref vbp vdd_a 0 rectifier
Xb sig_b_p sig_b_n b_out b_ref vbp vdd_b 0 rectifier

.control
set num_threads=1
save a_out a_ref b_out b_ref sig_a_p src_a_p va_supply#branch

* SWEEP OF B
* The low-pass and the input coupling settle within 10 us. The mean is taken over
* the last 10 reference periods.
foreach amp 0.098 0.1 0.102
  alterparam amp_b=$amp
  reset
  tran 5n 40u 0 5n
  let diff_a = v(a_out) - v(a_ref)
  let diff_b = v(b_out) - v(b_ref)
  meas tran mean_a avg diff_a from=30u to=40u
  meas tran mean_b avg diff_b from=30u to=40u
end

* FIGURES
let mean_98 = tran1.mean_b*1e3
let mean_100 = tran2.mean_b*1e3
let mean_102 = tran3.mean_b*1e3
let mean_ref = tran2.mean_a*1e3
let k_rect = abs(mean_102 - mean_98)/4
let pair_error = abs(mean_100 - mean_ref)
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
linearize v(src_a_p) v(sig_a_p)
let iin = (v(src_a_p) - v(sig_a_p))/1k
fourier 1meg iin v(src_a_p)
let load = mag(fourier11[1][1])/(2*pi*1e6*mag(fourier12[1][1]))*1e12
echo "input_load_pf = $&load"
.endc

.end
