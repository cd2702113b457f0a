.title wiltune power-up tuning, then AC response with vtune held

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

* SIGNAL SOURCE, 2 kohm differential, common mode from the vcm pin
vsigp sigp vcm dc 0 ac 0.5
vsign sign vcm dc 0 ac 0.5 180
rsigp sigp inp 1k
rsign sign inn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtune) v(vctrl) v(outp) v(outn) v(vdd) i(vsupply)
tran 5n 80u 0 10n
meas tran vtune_settled avg v(vtune) from=75u to=80u
meas tran vctrl_settled avg v(vctrl) from=75u to=80u
meas tran isupply avg i(vsupply) from=75u to=80u
meas tran vsupply_avg avg v(vdd) from=75u to=80u
let power_mw = -isupply*vsupply_avg*1e3
wrdata vctrl.txt v(vctrl)
echo "vctrl_v = $&vctrl_settled"
echo "power_mw = $&power_mw"

alter vhold dc = $&vtune_settled
alter rhold 1
ac dec 40 10k 200meg
let h = v(outp)-v(outn)
wrdata ac_dm.txt h
alter @vsign[acphase] = 0
ac dec 40 10k 200meg
let hcm = v(outp)-v(outn)
wrdata ac_cm.txt hcm
.endc
.end
