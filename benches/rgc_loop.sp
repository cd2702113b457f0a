.title RGC loop phase margin of gm_half inside a whole cell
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
Xreplica vcm vctrl vdp vdp vbn vbp vbc vbt vdd 0 replica_bias

* CELL FROM TWO HALVES, LOOP BROKEN ON THE OUT_N SIDE
Xhalf_n outn vctrl a1n gaten vdp trim drain_n pnode_n a1s_n a1m_n a1md_n a1mo_n vbp vbc vdd 0 gm_half_devices
Xhalf_p outp vctrl gatep gatep vdp trim drain_p pnode_p a1s_p a1m_p a1md_p a1mo_p vbp vbc vdd 0 gm_half_devices
XT_an drain_n vcm tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XT_bn drain_n vcm tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XT_ap drain_p vcm tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XT_bp drain_p vcm tail tail sky130_fd_pr__nfet_01v8_lvt w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM_tail tail vbt 0 0 sky130_fd_pr__nfet_01v8 w=864 l=1 nf=54 ad=125.28 as=129.92 pd=879.66 ps=912.24
Vprobe1 a1n gaten dc 0 ac 0
Iprobe1 0 gaten dc 0 ac 0
Cw_tail tail 0 20f
Cw_gatep gatep 0 13f
Cw_drain_n drain_n 0 15f
Cw_drain_p drain_p 0 15f
Cw_pnode_n pnode_n 0 13f
Cw_pnode_p pnode_p 0 13f
Cw_a1s_n a1s_n 0 13f
Cw_a1s_p a1s_p 0 13f
Cw_a1m_n a1m_n 0 13f
Cw_a1m_p a1m_p 0 13f
Cw_a1md_n a1md_n 0 12f
Cw_a1md_p a1md_p 0 12f
Cw_a1mo_n a1mo_n 0 12f
Cw_a1mo_p a1mo_p 0 12f

* LOADS AND CMFB
Xcmfb outp outn vcm trim vbn vdd 0 cmfb_amp
Cf outp outn 7p
Cgp outp 0 {cg}
Cgn outn 0 {cg}
Xnext outp outn vcm vcm nxp nxn vctrl vdp vdp vdp vbn vbp vbc vbt vdd 0 gm_cell
Vnxp nxp 0 {0.625*vdd}
Vnxn nxn 0 {0.625*vdd}

.control
set num_threads=1
let pm_least = 1000
let ugf_least = 0
let missing = 0

foreach vc 0.16 0.2 0.28 0.36 0.45 0.55
  alter Vctrl dc = $vc

  * A1 TO CASCODE GATE, VOLTAGE THEN CURRENT INJECTION
  alter @Vprobe1[acmag] = 1
  alter @Iprobe1[acmag] = 0
  ac dec 40 1k 2g
  let tv = -v(a1n)/v(gaten)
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
    echo "vctrl $vc RGC: $&pm deg at $&ugf Hz"
    if pm < pm_least
      let pm_least = pm
      let ugf_least = ugf
    end
  else
    echo "vctrl $vc RGC: no unity crossing"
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
