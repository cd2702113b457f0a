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
set wr_singlescale
set wr_vecnames
save v(vtune)
tran 5n 80u 0 10n
meas tran vtune_settled avg v(vtune) from=75u to=80u
alter vhold dc = $&vtune_settled
alter rhold 1
save all

* INPUT DENSITY
* wiltune.post integrates this density from 10 kHz to exactly 4 MHz for the
* row. The sweep runs past both ends because a decade sweep stops at its last
* point below the stop frequency. ngspice's inoise_total is not used, because it
* weights the input density by the output density's slope and reads about 3%
* high.
noise v(outp,outn) vsig dec 20 9k 5meg
setplot noise1
wrdata noise_density.txt inoise_spectrum

* DEVICE SHARES
* the summary argument keeps every device's integrated output noise
noise v(outp,outn) vsig dec 20 10k 4meg 1
setplot noise4
set width=1000
print all > noise_devices.txt
.endc
.end
