* Master integrator: gm_cell with both pairs on the AC-coupled reference

.subckt master_integrator refp refn gatep gaten outp outn vcmfb trimp trimn integ vcm vctrl vdp vbn vbp vbc vbt vdd vss

* REFERENCE COUPLING
* gates sit on the slave's own vcm net, so master and slave gm see one common mode
xcacp refp gatep sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, about 10 times the gate and rectifier A load, for amplitude at the rectifiers
xcacn refn gaten sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ same as xcacp
xrbp gatep vcm vss sky130_fd_pr__res_high_po_0p35 l=125 $ 125 kohm, 2.8 us with xcacp for a quick start
xrbn gaten vcm vss sky130_fd_pr__res_high_po_0p35 l=125 $ same as xrbp

* INTEGRATOR
xgm gatep gaten gatep gaten outp outn vctrl vdp trimp trimn vbn vbp vbc vbt vdd vss
+ tail gate_n gate_p drain_n drain_p pnode_n pnode_p a1s_n a1s_p a1m_n a1m_p a1md_n a1md_p a1mo_n a1mo_p gm_cell_devices
xcmfb outp outn vcm vcmfb vbn vdd vss src_p src_n dsum cmfb_amp_devices

* TRIM SPLIT
* Each trim gate carries a 1.4 pF Miller capacitor from its own output. The
* crossed copies cancel its differential part, so the trim resistors add neither
* capacitance nor conductance to the master at 1 MHz.
xrtp vcmfb trimp vss sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kohm, the servo's output load
xrtn vcmfb trimn vss sky130_fd_pr__res_high_po_0p35 l=40 $ same as xrtp
xcxp outp trimn sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matches the cell's Miller capacitor
xcxn outn trimp sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ same as xcxp

* SERVO
xservo outp outn trimp trimn integ vbn vbp vdd vss servo

* C_m, four units in antiparallel pairs
* The crossed trim capacitors add 1.4 pF to each output and rectifier B about 2 pF.
* Each unit is 4% smaller in area than a 70 um square, which takes both back and
* puts the tuned edge at 4.0 MHz at tt.
xcm1 outp outn sky130_fd_pr__cap_mim_m3_1 w=68.55 l=68.55 $ 9.4 pF each, unity gain at 1 MHz with g_d near 250 uS and the output loads
xcm2 outn outp sky130_fd_pr__cap_mim_m3_1 w=68.55 l=68.55 $ same as xcm1, turned for the bottom plate
xcm3 outp outn sky130_fd_pr__cap_mim_m3_1 w=68.55 l=68.55 $ same as xcm1
xcm4 outn outp sky130_fd_pr__cap_mim_m3_1 w=68.55 l=68.55 $ same as xcm2

* CMFB COMPENSATION
xcgp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF per side, as on every slave node
xcgn outn vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ same as xcgp

* DAMPING
* The cell's own output resistance already sets most of the DC loss. 2 Mohm
* across C_m bounds the DC gain should a later cell have more output resistance.
xrd1 outp dmid vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 1 Mohm, half of the damping resistor
xrd2 dmid outn vss sky130_fd_pr__res_high_po_0p35 l=1000 $ other half

.ends master_integrator
