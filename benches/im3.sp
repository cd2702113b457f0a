.title wiltune two-tone IM3 at 3.8 and 3.9 MHz with the loop running

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/replica_bias.spice
.include design/bias.spice
.include design/rectifier.spice
.include design/vtoi.spice
.include design/wiltune.spice

.param vdd=1.8
.param supply_start=0
.param tone_start=66u

.include benches/harness.spice

* TWO TONES
* 300 mVpp differential each, on from tone_start; the window before it reads
* the 4.0 MHz bin with the tones off
vtone1p sigp t1p dc 0 sin(0 0.075 3.8meg {tone_start})
vtone2p t1p vcm dc 0 sin(0 0.075 3.9meg {tone_start})
vtone1n sign t1n dc 0 sin(0 -0.075 3.8meg {tone_start})
vtone2n t1n vcm dc 0 sin(0 -0.075 3.9meg {tone_start})
rsigp sigp inp 1k
rsign sign inn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2n 90u 45u 2n
linearize v(outp) v(outn)
let v = v(outp)-v(outn)
wrdata im3_on.txt v

* tones-off window, 45 to 65 us, copied into a plot of its own
let index_end = 10000
let time_off = time[0,index_end]
let v_off = v[0,index_end]
set source_plot = $curplot
setplot new
let time = {$source_plot}.time_off
let v = {$source_plot}.v_off
setscale time
wrdata im3_off.txt v
.endc
.end
