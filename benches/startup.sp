.title wiltune tuning from a supply ramp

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

.include benches/harness.spice

* SIGNAL INPUT, quiet at the common mode
rsigp vcm inp 1k
rsign vcm inn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl)
tran 5n 150u 0 10n uic
wrdata settle.txt v(vctrl)
.endc
.end
