* SUPPLY AND BIAS
* supply_start is 0 for a power-up ramp, or vdd for a supply that is on from the
* start; the dc value serves the operating point of the AC and noise runs
vsupply vdd 0 dc {vdd} pwl(0 {supply_start} 2u {vdd})
ibias vdd ibias 10u
ribias vdd ibias 20meg

* REFERENCE
* 1 MHz, 400 mVpp differential, from a 50 ohm source, centred on the vcm level
* plus ref_cm_offset
.param ref_cm_offset=0
.param ref_dc={0.649*vdd+ref_cm_offset}
vrefp refsp 0 dc {ref_dc} sin({ref_dc} 0.1 1meg 1u)
vrefn refsn 0 dc {ref_dc} sin({ref_dc} -0.1 1meg 1u)
rrefp refsp refp 50
rrefn refsn refn 50

xdut inp inn outp outn refp refn ibias vcm vtune vctrl vdd 0 wiltune

* NEXT STAGE
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* VTUNE HOLD
* open while the loop tunes, then altered to 1 ohm at the settled mean
vhold hold 0 dc 0
rhold hold vtune 1e12

* MASTER OFFSET
* An input-referred offset enters as the output current it causes: the master
* gives 255 uS per side for each volt of input difference at tt with vctrl at
* its settled 0.327 V. The tuning loop holds that gm at every corner.
.param master_offset=0
iofsp 0 xdut.master_outp dc 0 pwl(0 0 2u {255u*master_offset})
iofsn xdut.master_outn 0 dc 0 pwl(0 0 2u {255u*master_offset})

* MASTER OUTPUT DC
* two 100 kHz poles take the reference out of the master's output difference
emdc mdc_in 0 xdut.master_outp xdut.master_outn 1
rmdc1 mdc_in mdc1 1k
cmdc1 mdc1 0 1.59n
emdc2 mdc2_in 0 mdc1 0 1
rmdc2 mdc2_in mdc 1k
cmdc2 mdc 0 1.59n

