.title wiltune tuning from a supply ramp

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

.include benches/harness.spice

* SIGNAL INPUT, quiet at the common mode
rsigp vcm inp 1k
rsign vcm inn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(mdc) v(xdut.master_outp) v(xdut.master_outn)
tran 5n 150u 0 10n uic

* OUTPUT DC DIFFERENCE
let dc_diff = v(xdut.master_outp) - v(xdut.master_outn)
meas tran master_dc avg dc_diff from=145u to=150u
let dc_size = abs(v(mdc))
meas tran master_peak max dc_size from=0 to=150u
let master_dc_mv = abs(master_dc)*1e3
let master_peak_mv = master_peak*1e3
echo "master_dc_mv = $&master_dc_mv"
echo "master_peak_mv = $&master_peak_mv"

wrdata settle.txt v(vctrl)
.endc
.end
