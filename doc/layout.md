# Tuning-core layout

The tuning core is drawn by one klayout.db script, layout/tuning_core.py. `make layout` writes build/layout/tuning_core.gds, and `$PYTHON_EXE layout/tuning_core.py FOLDER CELL ...` writes any cell on its own with its ports labelled, which is how each cell is checked. The SKY130 PCells are not used. The script draws its own transistors, taps, rings, MIM capacitors and res_high_po_0p35 pieces, and every wire is placed by hand in the cell that owns it.

## Hierarchy and floorplan

| Cell | Contents | Size (um) |
|---|---|---|
| tuning_core | master_integrator, rectifier A and B, vtoi | 930.9 x 424.1 |
| master_integrator | gm_cell, cm_array, cmfb_amp, coupling, servo | 497.7 x 424.1 |
| gm_cell | two gm_half, the triode quad and the tail | 209.6 x 186.7 |
| gm_half | RGC cascode, A1 with its degenerated mirror, loads, C_cmfb, C_rgc | 102.8 x 120.5 |
| cm_array | C_m units, crossed trim and CMFB compensation capacitors, damping and trim resistors | 144.3 x 175.8 |
| coupling | reference coupling capacitors, gate bias resistors | 206.0 x 105.6 |
| cmfb_amp | sense pairs in their own p-wells, tails, mirror | 54.2 x 92.6 |
| servo | amplifier, balance level, output pair, integrator network | 197.5 x 214.3 |
| rectifier | followers, tail bias, coupling and filter networks | 194.3 x 141.7 |
| vtoi | input quad, fixed loads, mirrors, cascodes, follower, cloop | 212.4 x 358.2 |

The sizes are the bounding boxes of the cells that `$PYTHON_EXE layout/tuning_core.py FOLDER CELL` writes, and `make layout-plot` prints the same size for the top cell. doc/layout.png shows the top cell. The master sits with gm_cell at the bottom, C_m above it and the servo to the right. The reference coupling capacitors are placed to the right of gm_cell under the servo, and the gate lines reach them below gm_cell. Rectifier A, which reads the gates, is the lower of the two rectifiers and rectifier B, which reads the master outputs, the upper one. The V-to-I converter is on the far left with C_loop above its devices. The out and ref lines of each rectifier run straight left into the V-to-I ports, and the supplies and biases cross between the two rectifiers on met5.

Inside a rectifier the coupling and filter capacitors form a column on each side, with the bias and midpoint resistors under the coupling capacitors and the output filter resistors under the filter capacitors. The three follower wells stand between the columns, and the tail rows lie below them.

Matching follows the architecture notes:

- C_m is four units in a 2 by 2 array, outn on top of one diagonal and outp on the other. Each top plate is strapped to the bottom plates of its two neighbours with 180 degree symmetry.
- The master triode quad is one diffusion with the fingers of the two halves in A B B A order on one source and one isolated p-well. The triode pairs are therefore drawn in gm_cell and not in gm_half.
- In gm_half the A1 pair is one diffusion, interdigitated A B B A. The A1 mirror is A B B A over three diffusions, because each side has its own degeneration resistor and the two sources cannot be shared. Its outer diffusions have a dummy at the outer end only. The two resistors are identical bodies side by side under C_cmfb.
- The halves of gm_cell are mirror images about the cell's centre line, with the quad and the tail on that line.
- The V-to-I input pairs are each drawn A B B A with one finger in each diffusion, the two pairs side by side in one row. The fixed loads (two A B B A groups in one diffusion), the PMOS mirror pairs and the NMOS sink mirror are each interdigitated A B B A.
- The rectifier followers are one well of the level pair between two wells of the minimum pair, each holding both inputs in A B B A order. The two tails are interdigitated A B B A, and the tail diode has the same fingers.
- Rectifier A is rectifier B mirrored about a horizontal line, so their coupled gates carry the same wiring.
- Every diffusion of a matched array ends in a dummy finger whose gate, source and drain are tied to the end region, and every group of devices has its own guard ring. Devices that are not matched to a neighbour (the gm_half loads, load cascodes, trims, RGC cascode and A1 tail, and the gm_cell tail) are drawn without dummies.

## Drawing conventions

- A transistor row is a `Strip`: one diffusion with the source and drain nets of every region and the gate net of every finger. Region nets leave on met2 tracks below the diffusion and gate nets on met2 tracks above it. Strips in one row are drawn with their diffusions bottom-aligned, so tracks of equal rank line up and can be joined by extending one into the other.
- Between strips, each net has a vertical met3 spine at its own x. A spine drops a via2 only where it meets a track of its own net. Where several strips share a row, their tracks of equal rank lie at one height, so a strip drops only to spines inside its own span or in free space beside it. The V-to-I spine and strip positions are chosen for that.
- Fingers too tall for tap rows to reach (see LU below) are drawn as a split row, one finger in each diffusion with its two dummies and a tap column between diffusions. The tracks of a split row are carried across the columns, so it is wired like one strip. The V-to-I input quad is drawn this way, with 80 um fingers in 25.2 um diffusions.
- The PMOS row of gm_half holds the trim, the load, the load cascode and the A1 tail with 48 and 50 um fingers, in diffusions of at most 10 fingers with an n-tap column between every two. Every strip lists the region nets in one order, so the source and drain tracks run the whole row, and the gate tracks are joined only between strips of one finger width.
- The A1 pair of gm_half stands beside the NMOS row, with its region tracks at the height of the NMOS diffusions. They cross only met1 there on their way to the mirror spines, which keeps the pair out of a band of its own.
- met4 joins spines and reaches the MIM top plates. Every V-to-I port leaves on met4 at its right edge, and the top cell places each rectifier so that its out and ref lines meet those ports level. met5 carries the supplies and biases from the V-to-I over the gap between the rectifiers to the master.
- A resistor is one poly body bent at alternate ends into vertical 0.35 um legs at 0.6 um pitch, with an even number of legs so that both heads are at one end, the bottom or, for a body drawn mirrored, the top. Magic extracts each body as one device, so the extracted core has exactly the resistors of the schematic. Most of them lie under MIM capacitors.
- The devices of each cell are sized by a table next to its drawing code, as w, l and fingers. A change that lengthens a strip can collide with its neighbour in the row, which DRC or LVS then reports.

## Rules and values

The layer numbers and the first device rules are in ../shared/tool-notes.md. These were needed beyond them:

- An isolated p-well is a deep n-well with an n-well ring that reaches 1.03 um inside and 0.4 um outside its edge. Any other n-well must be 4.5 um from the deep n-well, and two deep n-wells 6.3 um apart.
- MIM bottom plates reach 1.0 um past the capm, so via2 and via3 can land on that margin at least 0.3 um from the capm, and met3 of the same net may touch it. The bottom plates of two capacitors must be 1.2 um apart or merged.
- Magic counts met4 over a capm as wiring capacitance to the bottom plate on top of the device. A full met4 sheet on the top plates extracted 1.68 pF between outp and outn. We reach each top plate with a 0.6 um met4 ring instead, which extracted 0.21 pF.
- Resistor legs are 0.21 um apart at least and 0.48 um from unrelated poly or diffusion. The psdm over a resistor must be 0.38 um from the psdm of a p-tap ring.
- Magic extracts a bent res_high_po body 0.1 um short for each bend, so each leg is drawn (l + 0.1 (legs - 1)) / legs long and the extracted l equals the schematic's.
- The poly contact of a gate needs one npc across all the gates of a strip, because separate pieces are closer than the 0.27 um npc spacing.
- A gate pad with one licon needs its li widened to 0.19 um to reach the 0.0561 um2 li area. met3 pads need 0.5 um squares for the 0.24 um2 met3 area.
- met5 is 1.6 um wide at a 3.2 um pitch at least, and a via4 stack needs a 2.0 um met5 pad for the 4 um2 area, so rails that carry stacks are 4.0 um apart.
- Every n-diffusion needs a p-tap within 15 um and every p-diffusion an n-tap (LU.2, LU.3). Magic grows the reach from the tap contacts in squares, and only source and drain regions count, not the channels. A region passes when a ring side or tap column is within 15 um along the strip, or when tap rows lie within 15 um above and below it. The track bands put a tap row about 2 to 3 um from the diffusion, so fingers up to 24 um tall pass between tap rows (the V-to-I loads, the gm_cell tail). Taller fingers need a narrow strip, such as the rectifier follower wells (100 um fingers in wells 14 and 23 um wide), the A1 pair (50 um fingers in a diffusion 14.5 um long), a split row at l = 8 um with one finger per diffusion, or tap columns between short diffusions as in the PMOS row of gm_half.
- Shapes of one layer that touch merge without a DRC error. Two met4 lines that touched shorted vss to b_out, which only LVS found.

## Checks

Each cell passes the kit's KLayout deck and Magic's full rules with no error. The top cell labels every port of design/tuning_core.spice, among them the nets inside the master and the rectifiers that the benches probe or hold (gatep, gaten, outp, outn, vcmfb, trimp, trimn, integ, a_out, a_ref, b_out and b_ref). `signoff run signoff/tuning_core.toml --only drc,lvs` checks it against that netlist, which is built from the devices-only subcircuits of design/, and LVS matches 150 devices and 24 ports. The gm_cell tail is drawn as 36 fingers of 24 um, where the schematic has 54 of 16 um (nf=54), and LVS compares the total width.

The planted fault tests/faults/quad_crossed_gates.patch swaps the first two gates of the triode quad, so each drain of the quad gets one finger from each input. The patched layout still passes DRC and fails LVS, and `signoff run signoff/tuning_core.toml --only drc,lvs,faults` shows both.

The extracted core (parasitics "c") settles in core_settle like the schematic. The figures below come from `signoff run signoff/tuning_core.toml` in the clean-clone CI runs of commits da8ce2f and b5c2128 (the same figures), on Magic's extraction of the present layout, with no mismatch samples. A single run on the schematic (`signoff sim signoff/tuning_core.toml core_settle --corner tt --schematic`) settled in 37.5 and 29.6 us.

| Corner | settle_us from vctrl at 0 | settle_us from vctrl at vdd |
|---|---|---|
| tt | 39.39 | 30.77 |
| slow_cold | 40.09 | 38.87 |
| fast_hot | 46.73 | 38.47 |
| fast_hot_1v62 | 40.74 | 31.29 |
| fast_cold_1v62 | 32.44 | 31.21 |

## Extraction cost

Magic writes every resistor piece and every transistor finger as a device of its own. The times below were measured on the first drawn layout, before the V-to-I converter and the rectifiers were resized, and are CPU seconds of one ngspice run of the core_settle deck at tt (start_level 0, `rusage all` added), with the schematic neighbours of the bench. The number of time points is the same in every row (15014 or 15015, set by the 10 ns step limit), so the differences come from the size of the circuit.

| Core netlist | Transistors | Resistors | Equations | Run | Device load | Factorization |
|---|---|---|---|---|---|---|
| schematic | 92 | 23 | 1353 | 22.0 | 14.4 | 3.6 |
| extracted, resistors in 950 pieces | 448 | 950 | 4987 | 134.5 | 77.5 | 30.8 |
| extracted, bent resistors | 448 | 23 | 3133 | 67.2 | 43.6 | 10.7 |
| bent resistors, parallel fingers folded into one device | 160 | 23 | 1693 | 30.6 | 19.5 | 5.0 |

The resistor pieces were the larger part. Each piece carries the kit's head resistor, body and two substrate capacitors and an inner node, and every joint between pieces had its own wiring capacitances (3995 capacitors against 567 now). Bending each resistor into one body halved the run time.

What remained was the transistor fingers, 322 active ones and 126 dummies in that layout. The last row is not a layout but Magic's netlist with the fingers of each device summed into one instance, and it shows that about one device per schematic transistor would bring the core within 1.4 times the schematic. Each active finger costs about 0.1 s of device load per run. The dummies cost almost nothing: drawing 64 of them as poly on the field left the device load at 44.9 s, and the changed pivot order made the factorization slower (29.2 s), so that change was not kept. gm_cell holds 188 of the 322 active fingers (the tail 48, the A1 pairs 40, the load cascodes 36 and the loads 24). Reaching twice the schematic's time by wider fingers alone would take about 200 fewer fingers, with strips 50 to 75 um tall in gm_half and a larger core.

The present layout has 309 active fingers and 122 dummies, 431 transistors in the extraction (build/extracted/tuning_core.spice from `signoff extract signoff/tuning_core.toml tuning_core`). The layout before the transconductor was resized had 319 and 144, 463 in all. The transconductor devices grew two to four times in width, and they were taken with taller fingers rather than more of them:

| Device | Schematic w/l | Drawn fingers (active) |
|---|---|---|
| XA_ref, XA_in | 400/0.5 each | 8 of 50 um each |
| XP_cas | 900/1.5 | 18 of 50 um |
| XP_load | 960/2 | 20 of 48 um |
| XP_trim | 288/2 | 6 of 48 um |
| XA_md, XA_mo | 36/8 each | 2 of 18 um each |
| XMC | 80/0.5 | 4 of 20 um |
| XA_tail | 28/1 | 1 of 28 um |
| XM_tail | 864/1 | 36 of 24 um |
| XM_d, XM_o (cmfb_amp) | 80/4 each | 2 of 40 um each |

gm_cell now holds 178 active fingers and 10 dummies (188 and 32 before). The loads, cascodes, trims and tails have no dummies, which took 22 away. The V-to-I converter keeps 54 active fingers, each rectifier 25, the CMFB amplifier 10 and the servo 17.

The whole-filter benches of signoff/wiltune.toml now simulate such a folded netlist. `make extracted` runs `signoff extract` and writes build/extracted/tuning_core.merged.spice, in which the parallel fingers of each device (same nets, model, length and finger width) are one multi-finger instance with the summed width, junction areas and perimeters, and transistors with one net on all four terminals are left out. Every wiring capacitor of Magic's netlist is kept. The present core folds from 431 transistors to 153. signoff/tuning_core.toml, with DRC, LVS and core_settle, still reads Magic's own netlist.
