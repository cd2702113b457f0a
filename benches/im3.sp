.title wiltune two-tone IM3 at 3.8 and 3.9 MHz with the loop running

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
.param tone_start=66u
.param input_cm_offset=0
.param im3_slope=0
.csparam im3_slope={im3_slope}

.include benches/harness.spice

* TWO TONES
* 300 mVpp differential each, on from tone_start, common mode from the vcm pin
* plus input_cm_offset; the window before tone_start reads the 4.0 MHz bin with
* the tones off
vtone1p sigp t1p dc 0 sin(0 0.075 3.8meg {tone_start})
vtone2p t1p sigcm dc 0 sin(0 0.075 3.9meg {tone_start})
vtone1n sign t1n dc 0 sin(0 -0.075 3.8meg {tone_start})
vtone2n t1n sigcm dc 0 sin(0 -0.075 3.9meg {tone_start})
vsigcm sigcm vcm dc {input_cm_offset}

* TONE STEPS
* With im3_slope=1 the run goes on to 150 us and the tones step to +1 dB at
* 96 us and to -1 dB at 126 us. The steps start a whole number of periods of
* both tones after tone_start, so each added sine is in phase with the tone it
* scales.
.param step_up={75m*(pow(10, 0.05)-1)*im3_slope}
.param step_down={75m*(pow(10, -0.05)-pow(10, 0.05))*im3_slope}
vup1p sigp_u sigp dc 0 sin(0 {step_up} 3.8meg 96u)
vup2p sigp_v sigp_u dc 0 sin(0 {step_up} 3.9meg 96u)
vdown1p sigp_w sigp_v dc 0 sin(0 {step_down} 3.8meg 126u)
vdown2p sigp_x sigp_w dc 0 sin(0 {step_down} 3.9meg 126u)
vup1n sign_u sign dc 0 sin(0 {-step_up} 3.8meg 96u)
vup2n sign_v sign_u dc 0 sin(0 {-step_up} 3.9meg 96u)
vdown1n sign_w sign_v dc 0 sin(0 {-step_down} 3.8meg 126u)
vdown2n sign_x sign_w dc 0 sin(0 {-step_down} 3.9meg 126u)
rsigp sigp_x inp 1k
rsign sign_x inn 1k

* SERVO HOLD
* open during the run, then held at its settled mean with vtune for the
* operating point of the thresholds, which otherwise can fall back to ngspice's
* transient search under mismatch
vservo servo_hold 0 dc 0
rservo servo_hold xdut.servo_integ 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vtune) v(xdut.servo_integ)
save v(inn) v(inp) v(outn) v(outp)
save v(xdut.xladder.n1n) v(xdut.xladder.n1p) v(xdut.xladder.n2n) v(xdut.xladder.n2p)
save v(xdut.xladder.xota_1.tail) v(xdut.xladder.xota_1.drain_n) v(xdut.xladder.xota_1.drain_p) v(xdut.xladder.xota_2.tail)
save v(xdut.xladder.xota_2.drain_n) v(xdut.xladder.xota_2.drain_p) v(xdut.xladder.xota_3.tail) v(xdut.xladder.xota_3.drain_n)
save v(xdut.xladder.xota_3.drain_p) v(xdut.xladder.xota_in.tail) v(xdut.xladder.xota_in.drain_n) v(xdut.xladder.xota_in.drain_p)
if im3_slope > 0
  tran 2n 150u 45u 2n
else
  tran 2n 90u 45u 2n
end
* TRIODE AND TAIL MARGINS
* least gate-to-drain voltage of every slave triode device over the window,
* less its threshold from an operating point at the settled vtune, taken last
let gd_0 = v(inp)-v(xdut.xladder.xota_in.drain_n)
meas tran gd_min_0 min gd_0 from=70u to=90u
let gd_1 = v(inn)-v(xdut.xladder.xota_in.drain_p)
meas tran gd_min_1 min gd_1 from=70u to=90u
let gd_2 = v(xdut.xladder.n1n)-v(xdut.xladder.xota_1.drain_n)
meas tran gd_min_2 min gd_2 from=70u to=90u
let gd_3 = v(xdut.xladder.n2n)-v(xdut.xladder.xota_1.drain_n)
meas tran gd_min_3 min gd_3 from=70u to=90u
let gd_4 = v(xdut.xladder.n1p)-v(xdut.xladder.xota_1.drain_p)
meas tran gd_min_4 min gd_4 from=70u to=90u
let gd_5 = v(xdut.xladder.n2p)-v(xdut.xladder.xota_1.drain_p)
meas tran gd_min_5 min gd_5 from=70u to=90u
let gd_6 = v(xdut.xladder.n1p)-v(xdut.xladder.xota_2.drain_n)
meas tran gd_min_6 min gd_6 from=70u to=90u
let gd_7 = v(outn)-v(xdut.xladder.xota_2.drain_n)
meas tran gd_min_7 min gd_7 from=70u to=90u
let gd_8 = v(xdut.xladder.n1n)-v(xdut.xladder.xota_2.drain_p)
meas tran gd_min_8 min gd_8 from=70u to=90u
let gd_9 = v(outp)-v(xdut.xladder.xota_2.drain_p)
meas tran gd_min_9 min gd_9 from=70u to=90u
let gd_10 = v(xdut.xladder.n2p)-v(xdut.xladder.xota_3.drain_n)
meas tran gd_min_10 min gd_10 from=70u to=90u
let gd_11 = v(outn)-v(xdut.xladder.xota_3.drain_n)
meas tran gd_min_11 min gd_11 from=70u to=90u
let gd_12 = v(xdut.xladder.n2n)-v(xdut.xladder.xota_3.drain_p)
meas tran gd_min_12 min gd_12 from=70u to=90u
let gd_13 = v(outp)-v(xdut.xladder.xota_3.drain_p)
meas tran gd_min_13 min gd_13 from=70u to=90u
meas tran tail_min_0 min v(xdut.xladder.xota_in.tail) from=70u to=90u
meas tran tail_min_1 min v(xdut.xladder.xota_1.tail) from=70u to=90u
meas tran tail_min_2 min v(xdut.xladder.xota_2.tail) from=70u to=90u
meas tran tail_min_3 min v(xdut.xladder.xota_3.tail) from=70u to=90u
compose gd_all values $&gd_min_0 $&gd_min_1 $&gd_min_2 $&gd_min_3 $&gd_min_4 $&gd_min_5 $&gd_min_6 $&gd_min_7 $&gd_min_8 $&gd_min_9 $&gd_min_10 $&gd_min_11 $&gd_min_12 $&gd_min_13
compose tail_all values $&tail_min_0 $&tail_min_1 $&tail_min_2 $&tail_min_3
meas tran vtune_settled avg v(vtune) from=60u to=65u
meas tran servo_settled avg v(xdut.servo_integ) from=60u to=65u
set tran_plot = $curplot

linearize v(outp) v(outn)
let v = v(outp)-v(outn)
set source_plot = $curplot

* 45 to 90 us, whose last 20 us are the window with the tones on
let index_end = 22500
let time_on = time[0,index_end]
let v_on = v[0,index_end]
setplot new
let time = {$source_plot}.time_on
let v = {$source_plot}.v_on
setscale time
wrdata im3_on.txt v

* 100 to 120 us at +1 dB and 130 to 150 us at -1 dB
if im3_slope > 0
  setplot $source_plot
  let time_up = time[27500,37500]
  let v_up = v[27500,37500]
  let time_down = time[42500,52500]
  let v_down = v[42500,52500]
  setplot new
  let time = {$source_plot}.time_up
  let v = {$source_plot}.v_up
  setscale time
  wrdata im3_up.txt v
  setplot new
  let time = {$source_plot}.time_down
  let v = {$source_plot}.v_down
  setscale time
  wrdata im3_down.txt v
end
setplot $source_plot

* tones-off window, 45 to 65 us, copied into a plot of its own
let index_end = 10000
let time_off = time[0,index_end]
let v_off = v[0,index_end]
setplot new
let time = {$source_plot}.time_off
let v = {$source_plot}.v_off
setscale time
wrdata im3_off.txt v

* THRESHOLD AND SATURATION VOLTAGE AT THE SETTLED VTUNE
setplot $tran_plot
alter vhold dc = $&vtune_settled
alter rhold 1
alter vservo dc = $&servo_settled
alter rservo 1
op
let vth = @m.xdut.xladder.xota_2.xdevices.xt_an.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_tail = @m.xdut.xladder.xota_2.xdevices.xm_tail.msky130_fd_pr__nfet_01v8[vdsat]
let triode_margin_min_v = vecmin({$tran_plot}.gd_all)-vth
let tail_headroom_min_v = vecmin({$tran_plot}.tail_all)-vdsat_tail
echo "triode_margin_min_v = $&triode_margin_min_v"
echo "tail_headroom_min_v = $&tail_headroom_min_v"
.endc
.end
