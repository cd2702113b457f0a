.title Three loops of known return ratio, broken as the ladder CMFB testbench breaks them

* Each loop: the trim side y loads the break with ry and cy, a transconductance
* drives node a, and the amplifier side x has the output impedance rx and cx.
* The return ratio is gm1 za gm2 zx zy / (zx + zy); loop 2 has a third pole,
* a buffered RC at 20 MHz between a and gm2.
.param gm1=1m ra=100k gm2=1m rx=10k cx=1p ry=20k cy=0.5p

* LOOP 1
vprobe1 x1 y1 dc 0 ac 0
iprobe1 0 y1 dc 0 ac 0
ry1 y1 0 {ry}
cy1 y1 0 {cy}
g11 0 a1 y1 0 {gm1}
ra1 a1 0 {ra}
ca1 a1 0 100p
g21 x1 0 a1 0 {gm2}
rx1 x1 0 {rx}
cx1 x1 0 {cx}

* LOOP 2
vprobe2 x2 y2 dc 0 ac 0
iprobe2 0 y2 dc 0 ac 0
ry2 y2 0 {ry}
cy2 y2 0 {cy}
g12 0 a2 y2 0 {gm1}
ra2 a2 0 {ra}
ca2 a2 0 50p
eb2 b2i 0 a2 0 1
rb2 b2i b2 1k
cb2 b2 0 7.957747p
g22 x2 0 b2 0 {gm2}
rx2 x2 0 {rx}
cx2 x2 0 {cx}

* LOOP 3
vprobe3 x3 y3 dc 0 ac 0
iprobe3 0 y3 dc 0 ac 0
ry3 y3 0 {ry}
cy3 y3 0 {cy}
g13 0 a3 y3 0 {gm1}
ra3 a3 0 {ra}
ca3 a3 0 200p
g23 x3 0 a3 0 {gm2}
rx3 x3 0 {rx}
cx3 x3 0 {cx}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
foreach node 1 2 3
  alter vprobe$node acmag = 1
  ac dec 40 1k 1g
  let vx = v(x$node)
  let vy = v(y$node)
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

* OPERATING-POINT SHIFT
* the figure that the testbench writes, here as a constant
echo "op_shift_mv = 0.05" > op.txt
.endc
.end
