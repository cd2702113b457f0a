.title wiltune ladder CMFB loops, each broken at its amplifier output in the tuned filter

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/replica_bias.spice
.include design/bias.spice
.include design/rectifier.spice
.include design/vtoi.spice
.include design/servo.spice
.include design/tuning_core.spice
.include design/ladder.spice

.param vdd=1.8
.param supply_start=0

* TOP LEVEL WITH THE LOOPS OPEN
* design/wiltune.spice with each CMFB amplifier output left apart from its trim
* gates, so that the probes below can join them; tests/test_benches.py holds the
* two alike
.subckt wiltune inp inn outp outn refp refn ibias vcm vtune vctrl vdd vss
xbias ibias vcm vbn vbp vbc vbt vdd vss bias
xreplica vcm vctrl vdp vdp vbn vbp vbc vbt vdd vss replica_bias
xcore refp refn vtune vctrl vcm vdp vbn vbp vbc vbt vdd vss
+ master_gatep master_gaten master_outp master_outn master_vcmfb master_trimp master_trimn servo_integ
+ rect_a_out rect_a_ref rect_b_out rect_b_ref tuning_core
xladder inp inn outp outn vctrl vdp vcm vbn vbp vbc vbt vdd vss cmfb1 cmfb2 cmfb3 vcmfb1 vcmfb2 vcmfb3 ladder
.ends

.include benches/harness.spice

* LOOP PROBES
* a series voltage and a shunt current injection at each break
vprobe1 xdut.cmfb1 xdut.vcmfb1 dc 0 ac 0
iprobe1 0 xdut.vcmfb1 dc 0 ac 0
vprobe2 xdut.cmfb2 xdut.vcmfb2 dc 0 ac 0
iprobe2 0 xdut.vcmfb2 dc 0 ac 0
vprobe3 xdut.cmfb3 xdut.vcmfb3 dc 0 ac 0
iprobe3 0 xdut.vcmfb3 dc 0 ac 0

* SIGNAL SOURCE
* 2 kohm differential, quiet at the vcm pin
rsigp vcm inp 1k
rsign vcm inn 1k

* SERVO HOLD
vservo servo_hold 0 dc 0
rservo servo_hold xdut.servo_integ 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POWER-UP TUNING
save v(vtune) v(xdut.servo_integ) v(vdd) v(vctrl) v(xdut.vdp)
save v(xdut.xladder.n1p) v(xdut.xladder.n1n) v(xdut.xladder.n2p) v(xdut.xladder.n2n) v(outp) v(outn)
tran 5n 80u 0 10n
meas tran vtune_settled avg v(vtune) from=75u to=80u
meas tran servo_settled avg v(xdut.servo_integ) from=75u to=80u
meas tran vsupply_avg avg v(vdd) from=75u to=80u
meas tran vctrl_tran avg v(vctrl) from=75u to=80u
meas tran vdp_tran avg v(xdut.vdp) from=75u to=80u
meas tran n1_tran avg v(xdut.xladder.n1p) from=75u to=80u
meas tran n2_tran avg v(xdut.xladder.n2p) from=75u to=80u
meas tran n3_tran avg v(outp) from=75u to=80u
set tran_lock = "$curplot"

* COMMON-MODE SWING
* the largest peak-to-peak node common mode over the last 5 us, which an
* oscillating loop shows
let cm1 = (v(xdut.xladder.n1p)+v(xdut.xladder.n1n))/2
let cm2 = (v(xdut.xladder.n2p)+v(xdut.xladder.n2n))/2
let cm3 = (v(outp)+v(outn))/2
meas tran cm1_pp pp cm1 from=75u to=80u
meas tran cm2_pp pp cm2 from=75u to=80u
meas tran cm3_pp pp cm3 from=75u to=80u
let cm_pp = vector(3)
let cm_pp[0] = cm1_pp
let cm_pp[1] = cm2_pp
let cm_pp[2] = cm3_pp
let cm_pp_mv = vecmax(cm_pp)*1e3
echo "cm_pp_mv = $&cm_pp_mv"

* HOLD
* vtune and the servo are held at their settled means, the supply at its final
* level, and the operating point must land where the transient settled
alter vhold dc = $&vtune_settled
alter rhold 1
alter vservo dc = $&servo_settled
alter rservo 1
let supply_pwl = @vsupply[pwl]
let supply_pwl[1] = vsupply_avg
alter @vsupply[pwl] = supply_pwl
save all
op
let shift = vector(5)
let shift[0] = abs(v(vctrl)-{$tran_lock}.vctrl_tran)
let shift[1] = abs(v(xdut.vdp)-{$tran_lock}.vdp_tran)
let shift[2] = abs(v(xdut.xladder.n1p)-{$tran_lock}.n1_tran)
let shift[3] = abs(v(xdut.xladder.n2p)-{$tran_lock}.n2_tran)
let shift[4] = abs(v(outp)-{$tran_lock}.n3_tran)
let op_shift_mv = vecmax(shift)*1e3
let vctrl_v = v(vctrl)
echo "vctrl_v = $&vctrl_v"
echo "op_shift_mv = $&op_shift_mv" > op.txt

* LOOP GAINS
* Per loop, one sweep with the voltage injected and one with the current;
* wiltune.post combines them into the return ratio.
foreach node 1 2 3
  alter vprobe$node acmag = 1
  ac dec 40 1k 1g
  let vx = v(xdut.cmfb$node)
  let vy = v(xdut.vcmfb$node)
  set vplot = "$curplot"
  alter vprobe$node acmag = 0
  alter iprobe$node acmag = 1
  ac dec 40 1k 1g
  let ip = i(vprobe$node)
  let vx = {$vplot}.vx
  let vy = {$vplot}.vy
  wrdata loop_{$node}.txt vx vy ip
  alter iprobe$node acmag = 0
end
.endc
.end
