.title Cubic and quartic nonlinearity with two tones and a 1 MHz reference for the im3 reader

.param a3=0.2 a4=1.0

* Powers are written out as products because ngspice takes x^3 of a negative x as |x|^3.

* TONES ON
vt1 x t1 dc 0 sin(0 0.15 3.8meg)
vt2 t1 t2 dc 0 sin(0 0.12 3.9meg)
vref t2 0 dc 0 sin(0 0.2 1meg)
bon on 0 v = v(x) + a3*v(x)*v(x)*v(x) + a4*v(x)*v(x)*v(x)*v(x)

* TONES OFF
vref_off xoff 0 dc 0 sin(0 0.2 1meg)
boff off 0 v = v(xoff) + a3*v(xoff)*v(xoff)*v(xoff) + a4*v(xoff)*v(xoff)*v(xoff)*v(xoff)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u 0 0.5n
linearize v(on) v(off)
let v = v(on)
wrdata im3_on.txt v
let v = v(off)
wrdata im3_off.txt v
.endc
.end
