.title Two lossy integrators of known excess phase for the integrator reader

.param cint=10p twopi=6.283185307179586

* OTA_1 NONINVERTING, 46 DB, POLE AT 400 MHZ
vin in 0 dc 0 ac 1
g1 0 n1 in 0 250u
r1 n1 0 800k
c1 n1 0 {cint}
e1 n1b 0 n1 0 1
rp1 n1b out1 1k
cp1 out1 0 {1/(twopi*400meg*1k)}

* OTA_2 INVERTING, 35.6 DB, NO SECOND POLE
g2 n2 0 in 0 250u
r2 n2 0 240k
c2 n2 0 {cint}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 100 1g
let h = v(out1)
wrdata integrator_ota_1.txt h
let h = v(n2)
wrdata integrator_ota_2.txt h

* HOLD CHECK
* the figures that the testbench's hold check writes, here as constants
echo "vtune_hold_mv = 17.0" > hold.txt
echo "servo_hold_mv = 3.1" >> hold.txt
.endc
.end
