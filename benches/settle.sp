.title wiltune tuning loop settling from either rail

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
.param supply_start={vdd}
.param start_level=0

.include benches/harness.spice

* SIGNAL INPUT, quiet at the common mode
rsigp vcm inp 1k
rsign vcm inn 1k

* vtune starts at a rail; the operating point is solved with it held there
.ic v(vtune)={start_level*vdd}

* TAU STEP
* 0.3 uA into vtune at 150 us moves vctrl by a few millivolts after lock
istep 0 vtune dc 0 pwl(0 0 150u 0 150.01u 0.3u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(mdc) v(xdut.master_outp) v(xdut.master_outn)
tran 5n 190u 0 10n

* OUTPUT DC DIFFERENCE
let dc_diff = v(xdut.master_outp) - v(xdut.master_outn)
meas tran master_dc avg dc_diff from=145u to=150u
let dc_size = abs(v(mdc))
meas tran master_peak max dc_size from=0 to=150u
let master_dc_mv = abs(master_dc)*1e3
let master_peak_mv = master_peak*1e3
echo "master_dc_mv = $&master_dc_mv"
echo "master_peak_mv = $&master_peak_mv"

* STEP RECORD
echo "step_us = 150" > step.txt
set appendwrite
wrdata step.txt v(vctrl)
unset appendwrite

* SETTLING RECORD
* It ends at the step, so the loop settles to its final mean within it.
let before = time lt 150u
let last = mean(before)*length(before) - 1
let vctrl_lock = v(vctrl)[0,last]
let time_lock = time[0,last]
set lockplot = "$curplot"
setplot new
let time = {$lockplot}.time_lock
let vctrl = {$lockplot}.vctrl_lock
setscale time
wrdata settle.txt vctrl
.endc
.end
