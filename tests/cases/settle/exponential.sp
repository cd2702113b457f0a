.title Exponential settling with 2 MHz ripple for the settle reader

* FROM THE LOW RAIL
vrise rise 0 dc 0 exp(0 0.9 1u 5u 1 5u)
vripple a rise dc 0 sin(0 1m 2meg)

* SMALL STEP AT 60 US
vbase base 0 dc 0.9
vstep stepped base dc 0 exp(0 20m 60u 5u 1 5u)
vripple_step b stepped dc 0 sin(0 1m 2meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 120u 0 50n
let vctrl = v(a)
wrdata settle.txt vctrl
let vctrl = v(b)
echo "step_us = 60" > step.txt
set appendwrite
wrdata step.txt vctrl
unset appendwrite
.endc
.end
