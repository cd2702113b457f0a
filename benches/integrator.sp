.title wiltune integrators measured in place after power-up tuning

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
vsigp sigp vcm dc 0 ac 0.5
vsign sign vcm dc 0 ac 0.5 180
rsigp sigp inp 1k
rsign sign inn 1k

* SERVO HOLD
* open while the loop tunes, then altered to 1 ohm at the settled servo level,
* so the master's DC gain is read without its offset servo
vservo servo_hold 0 dc 0
rservo servo_hold xdut.servo_integ 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtune) v(xdut.servo_integ) v(vctrl) v(xdut.master_trimp) v(xdut.master_trimn)
tran 5n 80u 0 10n
meas tran vtune_settled avg v(vtune) from=75u to=80u
meas tran servo_settled avg v(xdut.servo_integ) from=75u to=80u
set tran_lock = "$curplot"
alter vhold dc = $&vtune_settled
alter rhold 1
alter vservo dc = $&servo_settled
alter rservo 1
op

* HOLD CHECK
* A hold on a misspelt net would make a new, floating node and change nothing, so
* each hold is stepped by 20 mV and must move what it drives: vtune moves vctrl,
* the servo's integrator node moves the master's trim difference.
set hold_plot = "$curplot"
let vctrl_held = v(vctrl)
let trims_held = v(xdut.master_trimp)-v(xdut.master_trimn)
let vtune_back = {$tran_lock}.vtune_settled
let vtune_step = vtune_back+0.02
let servo_back = {$tran_lock}.servo_settled
let servo_step = servo_back+0.02
alter vhold dc = $&vtune_step
op
let vctrl_moved = v(vctrl)
set vtune_plot = "$curplot"
setplot $hold_plot
alter vhold dc = $&vtune_back
alter vservo dc = $&servo_step
op
let trims_moved = v(xdut.master_trimp)-v(xdut.master_trimn)
set servo_plot = "$curplot"
setplot $hold_plot
alter vservo dc = $&servo_back
let vtune_hold_mv = abs({$vtune_plot}.vctrl_moved-vctrl_held)*1e3
let servo_hold_mv = abs({$servo_plot}.trims_moved-trims_held)*1e3
echo "vtune_hold_mv = $&vtune_hold_mv" > hold.txt
echo "servo_hold_mv = $&servo_hold_mv" >> hold.txt

* The reference drives the master and the signal drives the ladder in the
* same run. Each ratio below is one integrator's output over its own input.
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
save all
ac dec 40 100 100meg
let h = (v(xdut.master_outp)-v(xdut.master_outn))/(v(xdut.master_gatep)-v(xdut.master_gaten))
wrdata integrator_master.txt h
let h2 = (v(xdut.xladder.n2p)-v(xdut.xladder.n2n))/(v(xdut.xladder.n1p)-v(xdut.xladder.n1n)-v(outp)+v(outn))
wrdata integrator_ota_2.txt h2
.endc
.end
