* SUPPLY AND BIAS
* supply_start is 0 for a power-up ramp, or vdd for a supply that is on from the
* start; the dc value serves the operating point of the AC and noise runs
vsupply vdd 0 dc {vdd} pwl(0 {supply_start} 2u {vdd})
ibias vdd ibias 10u
ribias vdd ibias 20meg

* REFERENCE
* 1 MHz, 400 mVpp differential, from a 50 ohm source
vrefp refsp 0 dc 0.9 sin(0.9 0.1 1meg 1u)
vrefn refsn 0 dc 0.9 sin(0.9 -0.1 1meg 1u)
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
