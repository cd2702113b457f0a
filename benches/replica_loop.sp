.title Replica bias loop phase margin with the whole vdp fan-out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bias.spice
.include design/gm_cell.spice
.include design/cmfb_amp.spice
.include design/replica_bias.spice

.param cg=0.5p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias vcm vbn vbp vbc vbt vdd 0 bias
Vctrl vctrl 0 0.36

* REPLICA, LOOP BROKEN BETWEEN VDP AND THE LOAD GATE
Xreplica vcm vctrl vdp load_gate vbn vbp vbc vbt vdd 0 replica_bias
Vprobe1 vdp load_gate dc 0 ac 0
Iprobe1 0 load_gate dc 0 ac 0

* FIVE CELLS ON VDP
Xcell1 vcm vcm vcm vcm o1p o1n vctrl vdp t1 t1 vbn vbp vbc vbt vdd 0 gm_cell
Xcmfb1 o1p o1n vcm t1 vbn vdd 0 cmfb_amp
Cf1 o1p o1n 7p
Cg1p o1p 0 {cg}
Cg1n o1n 0 {cg}
Xcell2 vcm vcm vcm vcm o2p o2n vctrl vdp t2 t2 vbn vbp vbc vbt vdd 0 gm_cell
Xcmfb2 o2p o2n vcm t2 vbn vdd 0 cmfb_amp
Cf2 o2p o2n 7p
Cg2p o2p 0 {cg}
Cg2n o2n 0 {cg}
Xcell3 vcm vcm vcm vcm o3p o3n vctrl vdp t3 t3 vbn vbp vbc vbt vdd 0 gm_cell
Xcmfb3 o3p o3n vcm t3 vbn vdd 0 cmfb_amp
Cf3 o3p o3n 7p
Cg3p o3p 0 {cg}
Cg3n o3n 0 {cg}
Xcell4 vcm vcm vcm vcm o4p o4n vctrl vdp t4 t4 vbn vbp vbc vbt vdd 0 gm_cell
Xcmfb4 o4p o4n vcm t4 vbn vdd 0 cmfb_amp
Cf4 o4p o4n 7p
Cg4p o4p 0 {cg}
Cg4n o4n 0 {cg}
Xcell5 vcm vcm vcm vcm o5p o5n vctrl vdp t5 t5 vbn vbp vbc vbt vdd 0 gm_cell
Xcmfb5 o5p o5n vcm t5 vbn vdd 0 cmfb_amp
Cf5 o5p o5n 7p
Cg5p o5p 0 {cg}
Cg5n o5n 0 {cg}

.control
set num_threads=1
let pm_least = 1000
let ugf_least = 0
let missing = 0

foreach vc 0.16 0.2 0.28 0.36 0.45 0.55
  alter Vctrl dc = $vc

  * A3 TO REPLICA LOAD, VOLTAGE THEN CURRENT INJECTION
  alter @Vprobe1[acmag] = 1
  alter @Iprobe1[acmag] = 0
  ac dec 40 1k 2g
  let tv = -v(vdp)/v(load_gate)
  set vplot = "$curplot"
  alter @Vprobe1[acmag] = 0
  alter @Iprobe1[acmag] = 1
  ac dec 40 1k 2g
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
    echo "vctrl $vc replica: $&pm deg at $&ugf Hz"
    if pm < pm_least
      let pm_least = pm
      let ugf_least = ugf
    end
  else
    echo "vctrl $vc replica: no unity crossing"
    let missing = missing + 1
  end
  alter @Iprobe1[acmag] = 0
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
