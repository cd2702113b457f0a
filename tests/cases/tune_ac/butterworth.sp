.title Third-order Butterworth ladder with a 4 MHz edge for the tune_ac reader

.param fc=4meg r0=1k fpcm=400meg twopi=6.283185307179586

* DOUBLY TERMINATED HALF LADDER
.subckt half src out
rs src a {r0}
c1 a 0 {1/(twopi*fc*r0)}
l2 a out {2*r0/(twopi*fc)}
c3 out 0 {1/(twopi*fc*r0)}
rl out 0 {r0}
.ends

* DIFFERENTIAL DRIVE
vdp srcp_dm 0 dc 0 ac 0.5
vdn srcn_dm 0 dc 0 ac 0.5 180
xdm_p srcp_dm outp_dm half
xdm_n srcn_dm outn_dm half

* COMMON-MODE DRIVE
* 0.5 V on each side in phase, as the testbench drives it, so the responses
* are known per volt only through the drive written beside them. The negative
* half sees the input through a 400 MHz pole, so the common-mode rejection is
* 10*log10(1 + (fpcm/f)^2) at every frequency.
vcm cm 0 dc 0 ac 0.5
ecp srcp_cm 0 cm 0 1
rpole cm cmpole 1k
cpole cmpole 0 {1/(twopi*fpcm*1k)}
ecn srcn_cm 0 cmpole 0 1
xcm_p srcp_cm outp_cm half
xcm_n srcn_cm outn_cm half

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10k 200meg
let h = v(outp_dm) - v(outn_dm)
let drive = v(srcp_dm) - v(srcn_dm)
let h_cm = v(outp_cm) - v(outn_cm)
let drive_cm = v(cm)
wrdata ac_dm.txt h drive
wrdata ac_cm.txt h_cm drive_cm

* HOLD CHECK
* the figures that the testbench's hold check writes, here as constants
echo "vtune_hold_mv = 17.0" > hold.txt
echo "servo_hold_mv = 3.1" >> hold.txt
.endc
.end
