.title wiltune model bench: tuning, filter response and transconductor blocks in one session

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
* 2 kohm differential, common mode from the vcm pin
vsigp sigp vcm dc 0 ac 0.5
vsign sign vcm dc 0 ac 0.5 180
rsigp sigp inp 1k
rsign sign inn 1k

* SERVO HOLD
vservo servo_hold 0 dc 0
rservo servo_hold xdut.servo_integ 1e12

* BLOCK BIAS
* Copies of the filter's own bias nets. The controlled sources draw nothing from
* the filter, so the blocks below see the tuned bias and load nothing.
eb_vctrl b_vctrl 0 vctrl 0 1
eb_vdp b_vdp 0 xdut.vdp 0 1
eb_vbn b_vbn 0 xdut.vbn 0 1
eb_vbp b_vbp 0 xdut.vbp 0 1
eb_vbc b_vbc 0 xdut.vbc 0 1
eb_vbt b_vbt 0 xdut.vbt 0 1
eb_trim b_trim 0 xdut.vcmfb2 0 1
eb_cm b_cm 0 vcm 0 1

* BLOCK A
* one pair driven, the outputs held at the common mode: y21, y11 and the pair's
* static transfer
va_p a_inp b_cm dc 0 ac 0.5
ea_n a_inn b_cm b_cm a_inp 1
xblock_a a_inp a_inn b_cm b_cm a_outp a_outn b_vctrl b_vdp b_trim b_trim b_vbn b_vbp b_vbc b_vbt vdd 0 gm_cell
va_op a_outp b_cm dc 0
va_on a_outn b_cm dc 0

* BLOCK S
* both pairs driven together, for the cross term of the pairs sharing one tail
vs_p s_inp b_cm dc 0
es_n s_inn b_cm b_cm s_inp 1
xblock_s s_inp s_inn s_inp s_inn s_outp s_outn b_vctrl b_vdp b_trim b_trim b_vbn b_vbp b_vbc b_vbt vdd 0 gm_cell
vs_op s_outp b_cm dc 0
vs_on s_outn b_cm dc 0

* BLOCK O
* outputs driven, inputs held: the cell's output admittance, and through vo_sp
* the input admittance of one CMFB amplifier, whose output is held at the
* filter's trim level
vo_p o_outp b_cm dc 0 ac 0.5
eo_n o_outn b_cm b_cm o_outp 1
xblock_o b_cm b_cm b_cm b_cm o_outp o_outn b_vctrl b_vdp b_trim b_trim b_vbn b_vbp b_vbc b_vbt vdd 0 gm_cell
vo_sp o_outp o_sensep dc 0
vo_sn o_outn o_sensen dc 0
xamp_o o_sensep o_sensen vcm b_trim b_vbn vdd 0 cmfb_amp

* BLOCK N
* one pair driven, noiseless loads, for the cell's input-referred noise
vn_p n_inp b_cm dc 0 ac 0.5
en_n n_inn b_cm b_cm n_inp 1
xblock_n n_inp n_inn b_cm b_cm n_outp n_outn b_vctrl b_vdp b_trim b_trim b_vbn b_vbp b_vbc b_vbt vdd 0 gm_cell
rn_p n_outp b_cm 10k noisy=0
rn_n n_outn b_cm 10k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POWER-UP TUNING
* 80 us, as in the noise bench: the slowest power-up settling in the sign-off
* runs is under 50 us
save v(vtune) v(vctrl) v(xdut.servo_integ)
tran 5n 80u 0 10n
meas tran vtune_settled avg v(vtune) from=75u to=80u
meas tran vctrl_settled avg v(vctrl) from=75u to=80u
meas tran servo_settled avg v(xdut.servo_integ) from=75u to=80u
echo "vctrl_v = $&vctrl_settled"
set tran_plot = "$curplot"
delete all

* HOLD AND OPERATING POINT
* A hold on a misspelt net would leave vctrl wherever the operating point puts
* it, so vctrl must come back to its settled mean.
alter vhold dc = $&vtune_settled
alter rhold 1
alter vservo dc = $&servo_settled
alter rservo 1
op
let vctrl_op = v(vctrl)
let hold_error_mv = abs(vctrl_op-{$tran_plot}.vctrl_settled)*1e3
echo "hold_error_mv = $&hold_error_mv" > hold.txt

* LADDER CAPACITORS
* the value of every MIM of the ladder at this corner, one echo line each

* FILTER RESPONSE AND SMALL-SIGNAL BLOCKS
ac dec 40 10k 200meg
let h = v(outp)-v(outn)
let y21 = (i(va_op)-i(va_on))/2
let y11 = -i(va_p)
let y22 = -i(vo_p)
let y22_amp = i(vo_sp)
wrdata ac_dm.txt h
wrdata blocks_ac.txt y21 y11 y22 y22_amp

* CELL NOISE
* vn_p gives half the input difference, so the differential input-referred
* density is twice the one ngspice refers to vn_p
noise v(n_outp,n_outn) vn_p dec 20 5k 8meg
setplot noise1
wrdata cell_noise.txt inoise_spectrum

* STATIC TRANSFER
* per side from -0.4 to 0.4 V, so the input difference spans 1.6 V
dc va_p -0.4 0.4 0.02
let i_a = (i(va_op)-i(va_on))/2
wrdata dc_a.txt i_a
dc vs_p -0.4 0.4 0.02
let i_s = (i(vs_op)-i(vs_on))/2
wrdata dc_s.txt i_s
.endc
.end
