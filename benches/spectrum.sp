.title wiltune long two-tone output spectrum at 3.8 and 3.9 MHz with the loop running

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

.include benches/harness.spice

* TWO TONES
* 300 mVpp differential each, on from tone_start, common mode from the vcm pin
vtone1p sigp t1p dc 0 sin(0 0.075 3.8meg {tone_start})
vtone2p t1p sigcm dc 0 sin(0 0.075 3.9meg {tone_start})
vtone1n sign t1n dc 0 sin(0 -0.075 3.8meg {tone_start})
vtone2n t1n sigcm dc 0 sin(0 -0.075 3.9meg {tone_start})
vsigcm sigcm vcm dc {input_cm_offset}
rsigp sigp inp 1k
rsign sign inn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RECORD
* the tones come on at 66 us and the 100 us window from 90 us gives 10 kHz bins
save v(outp) v(outn)
tran 2n 190u 88u 2n
linearize v(outp) v(outn)
let v = v(outp)-v(outn)
let index_start = length(v)-50001
let time_window = time[index_start,length(v)-1]
let v_window = v[index_start,length(v)-1]
set source_plot = $curplot
setplot new
let time = {$source_plot}.time_window
let v = {$source_plot}.v_window
setscale time
wrdata spectrum.txt v
.endc
.end
