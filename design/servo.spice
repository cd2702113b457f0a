.subckt servo sense_p sense_n trim_p trim_n integ vbn vbp vdd vss

* INTEGRATOR AMPLIFIER
XA_tail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.4 uA, a seventh of a vbn unit
XA_p mirror ref tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for offset, lvt for headroom at slow_cold
XA_n integ sum tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XA_p
XL_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion keeps the balance level high for output range, 320 um2 for offset
XL_o integ mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XL_d

* BALANCE LEVEL
* Two separate branches copy the mirror level, one for the output pair and one as
* the return of the reference network, because the mirror node itself carries the
* amplifier's error. A shared node let the reference network feed outn back into
* trim_n, which showed as a gain peak near 1 kHz with the servo held at slow_cold.
XB_n level vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XA_tail, the current of one mirror side
XB_p level level vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XL_d
XB_rn ref_level vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XB_n
XB_rp ref_level ref_level vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as XL_d

* INTEGRATOR NETWORK
* The reference input gets a copy of the network from sense_n with its capacitors on
* ref_level, so integ follows only the output difference. Referencing a single side to
* the output common mode passed every slow common-mode move to the trims.
XR_in sense_p sum vss sky130_fd_pr__res_high_po_0p35 l=18000 $ 18 Mohm on each output, sets the loop crossover
XR_zero integ zero vss sky130_fd_pr__res_high_po_0p35 l=1750 $ with XC_int, zero near 10 kHz
XC_int zero sum sky130_fd_pr__cap_mim_m3_1 w=67 l=67 $ 9 pF
XC_roll integ sum sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, rolls the loop off near 55 kHz
XR_ref_in sense_n ref vss sky130_fd_pr__res_high_po_0p35 l=18000 $ matches XR_in
XR_ref_zero ref_level ref_zero vss sky130_fd_pr__res_high_po_0p35 l=1750 $ matches XR_zero
XC_ref_int ref_zero ref sky130_fd_pr__cap_mim_m3_1 w=67 l=67 $ matches XC_int
XC_ref_roll ref_level ref sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ matches XC_roll

* WIND-UP CLAMP
* While the master has no gain at power-up the amplifier rails and sum drifts away
* from ref, which R_in alone would take well over 100 us to undo. The clamps close the
* feedback beyond about 0.9 V between integ and sum. The balance level sits up to
* 0.25 V from the output common mode over the corners, so a tighter clamp would leak.
XK_h integ integ sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ standard Vt and body effect keep it off at every corner's balance point
XK_l sum sum integ vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as XK_h

* OUTPUT PAIR
XO_tp out_sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2.7 uA, bounds the trim difference near 0.2 V
XO_tn out_sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XO_tp
XO_p trim_p integ out_sp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at 2.7 uA
XO_n trim_n level out_sn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XO_p, its gate is the balance level of integ
XR_out out_sp out_sn vss sky130_fd_pr__res_high_po_0p35 l=420 $ 0.42 Mohm, gain near 0.17 into the trim resistors
XS_p trim_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=5 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ sized to the current of XO_tp
XS_n trim_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=5 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ same as XS_p
.ends servo
