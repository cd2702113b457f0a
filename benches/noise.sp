.title wiltune input-referred noise after power-up tuning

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

* SIGNAL SOURCE
* driven on one side, so the differential gain is that of vsig; the 2 kohm
* source is noiseless because the row covers the filter alone
vsig sigp vcm dc 0 ac 1
rsigp sigp inp 1k noisy=0
rsign vcm inn 1k noisy=0

.control
set num_threads=1
save v(vtune)
tran 5n 80u 0 10n
meas tran vtune_settled avg v(vtune) from=75u to=80u
alter vhold dc = $&vtune_settled
alter rhold 1
save all
* the summary argument keeps every device's integrated noise for the shares
noise v(outp,outn) vsig dec 20 10k 4meg 1
setplot noise2
set width=1000
print all > noise_devices.txt
let inoise_uvrms = inoise_total*1e6
let onoise_uvrms = onoise_total*1e6
echo "inoise_uvrms = $&inoise_uvrms"
echo "onoise_uvrms = $&onoise_uvrms"
.endc
.end
