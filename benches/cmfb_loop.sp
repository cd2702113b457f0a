.title CMFB loop phase margin, one cell and two cells on a node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bias.spice
.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/replica_bias.spice

.param cg=0.5p

* Every cell input here sits at vcm, so the common-mode path through the
* neighbouring cells, which only the ladder closes, is absent; ladder_cmfb_loop
* measures the ladder's own loops in the tuned filter.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vcm vbn vbp vbc vbt vdd 0 bias
Vctrl vctrl 0 0.36
Xreplica vcm vctrl vdp vdp vbn vbp vbc vbt vdd 0 replica_bias

* ONE CELL ON A NODE
Xcell1 vcm vcm vcm vcm o1p o1n vctrl vdp trim1 trim1 vbn vbp vbc vbt vdd 0 gm_cell
Xcmfb1 o1p o1n vcm amp1 vbn vdd 0 cmfb_amp
Vprobe1 amp1 trim1 dc 0 ac 0
Iprobe1 0 trim1 dc 0 ac 0
Cf1 o1p o1n 7p
Cg1p o1p 0 {cg}
Cg1n o1n 0 {cg}
Xnext1 o1p o1n vcm vcm x1p x1n vctrl vdp vdp vdp vbn vbp vbc vbt vdd 0 gm_cell
Vx1p x1p 0 {0.625*vdd}
Vx1n x1n 0 {0.625*vdd}

* TWO CELLS ON A NODE
Xcell2a vcm vcm vcm vcm o2p o2n vctrl vdp trim2 trim2 vbn vbp vbc vbt vdd 0 gm_cell
Xcell2b vcm vcm vcm vcm o2p o2n vctrl vdp trim2 trim2 vbn vbp vbc vbt vdd 0 gm_cell
Xcmfb2 o2p o2n vcm amp2 vbn vdd 0 cmfb_amp
Vprobe2 amp2 trim2 dc 0 ac 0
Iprobe2 0 trim2 dc 0 ac 0
Cf2 o2p o2n 7.8p
Cg2p o2p 0 {cg}
Cg2n o2n 0 {cg}
Xnext2a o2p o2n vcm vcm x2p x2n vctrl vdp vdp vdp vbn vbp vbc vbt vdd 0 gm_cell
Xnext2b o2n o2p vcm vcm x2p x2n vctrl vdp vdp vdp vbn vbp vbc vbt vdd 0 gm_cell
Vx2p x2p 0 {0.625*vdd}
Vx2n x2n 0 {0.625*vdd}

.control
set num_threads=1
let pm_least = 1000
let ugf_least = 0
let missing = 0

foreach vc 0.16 0.2 0.28 0.36 0.45 0.55
  alter Vctrl dc = $vc

  * ONE CELL, VOLTAGE THEN CURRENT INJECTION
  alter @Vprobe1[acmag] = 1
  alter @Iprobe1[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(amp1)/v(trim1)
  set vplot = "$curplot"
  alter @Vprobe1[acmag] = 0
  alter @Iprobe1[acmag] = 1
  ac dec 40 1k 1g
  let ti = -i(Vprobe1)/(i(Vprobe1)+1)
  let tvv = {$vplot}.tv
  let t = (tvv*ti-1)/(tvv+ti+2)
  let mt = abs(t)
  let pt = 180/pi*cph(t)
  let ugf = 0
  let phu = 0
  meas ac ugf when mt=1 fall=1
  meas ac phu find pt at=ugf
  let pm = 180 + phu - 360*floor((pt[0]+180)/360)
  if ugf > 0
    echo "vctrl $vc one cell: $&pm deg at $&ugf Hz"
    if pm < pm_least
      let pm_least = pm
      let ugf_least = ugf
    end
  else
    echo "vctrl $vc one cell: no unity crossing"
    let missing = missing + 1
  end
  alter @Iprobe1[acmag] = 0

  * TWO CELLS, VOLTAGE THEN CURRENT INJECTION
  alter @Vprobe2[acmag] = 1
  alter @Iprobe2[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(amp2)/v(trim2)
  set vplot = "$curplot"
  alter @Vprobe2[acmag] = 0
  alter @Iprobe2[acmag] = 1
  ac dec 40 1k 1g
  let ti = -i(Vprobe2)/(i(Vprobe2)+1)
  let tvv = {$vplot}.tv
  let t = (tvv*ti-1)/(tvv+ti+2)
  let mt = abs(t)
  let pt = 180/pi*cph(t)
  let ugf = 0
  let phu = 0
  meas ac ugf when mt=1 fall=1
  meas ac phu find pt at=ugf
  let pm = 180 + phu - 360*floor((pt[0]+180)/360)
  if ugf > 0
    echo "vctrl $vc two cells: $&pm deg at $&ugf Hz"
    if pm < pm_least
      let pm_least = pm
      let ugf_least = ugf
    end
  else
    echo "vctrl $vc two cells: no unity crossing"
    let missing = missing + 1
  end
  alter @Iprobe2[acmag] = 0
end

* A LOOP WITHOUT A UNITY CROSSING COUNTS AS A FAILURE
if missing > 0
  let pm_least = 0
end
let ugf_mhz = ugf_least/1e6
echo "phase_margin_deg = $&pm_least"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
