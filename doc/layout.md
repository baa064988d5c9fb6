# Layout of bb_buffer

Every device of bb_buffer's device table lies in one of thirteen leaf cells, and the top level only places and wires cells. You make all of them with `troic layout amp`, which reads the device table `build/size/bb_buffer.json` and writes `build/gds/{cell}.gds` for each leaf cell and `build/gds/bb_buffer.gds` for the top level. `troic size amp` writes each cell's schematic into `build/cells` and `cells/`, and `cells/bb_buffer.spice` instantiates the thirteen cells.

## Cells

| Cell | Devices | Size (um) | Area (um²) |
|---|---|---|---|
| bias_core | MB1, MB2, MS3, MB1C, MB2C, MNR, MSP, MSABP, MSSW, MS1 | 62.47 × 35.41 | 2212 |
| startup_stack | MS2 (16 in series) | 71.78 × 15.54 | 1116 |
| unit_sources | MB3, MB4, MBN, MBABN, MPT, MP3, MP4 | 73.64 × 26.66 | 1963 |
| bias_resistors | RB, RCN, RCP, RSW | 127.64 × 28.44 | 3630 |
| input_quad_n | MN1, MN2 | 21.77 × 11.53 | 251 |
| input_quad_p | MP1, MP2 | 16.42 × 18.64 | 306 |
| current_switch | MPSW, MPSWR, MN7, MNT | 27.70 × 27.29 | 756 |
| summing_mirror | MN3, MN4, MN5, MN6 | 82.43 × 28.02 | 2310 |
| pmos_cascodes | MP5, MP6, MPR | 33.96 × 19.04 | 647 |
| classab_control | MNAB, MNF, MNABR, MPAB, MPF, MPABR | 21.74 × 46.88 | 1019 |
| output_stage | MPOUT, MPOR, MNOUT, MNOR (2 in series) | 54.94 × 19.62 | 1078 |
| zero_resistors | RZ1, RZ2 | 25.76 × 28.49 | 734 |
| miller_array | CC1, CC2 | 61.82 × 34.06 | 2106 |

The leaf cells add up to 18,127 um² against the 20,000 um² of the specification's stretch row area, which judges the bounding box of the top level. The section Area gives the top level's. The areas are the `area_um2` figures of the sign-off run in the section Results.

The groups follow doc/sizing.md with three changes. The start-up devices MS1 and MS3 sit in the bias core, because they are NMOS and can share its ring, while the PMOS stack MS2 has a cell of its own. The sink copies MNR, MSP, MSABP and MSSW share the bias core's ring for the same reason. The class-AB control holds only the control devices and their replicas MNABR and MPABR, while the output replicas MPOR and MNOR sit beside MPOUT and MNOUT in the same rows, where they match their devices best.

The top level's instances are in bias-first order (bias_core, startup_stack, unit_sources, bias_resistors, then the signal path). ngspice finds the operating point of the follower directly in this order. In the order of the cell tables it needed gmin stepping at tt, 27 °C and met a missing pivot on the way, which troic's own ngspice runs count as a failure.

## Mirror rows

`troic.layout.mirror` draws the ten MOS cells other than the input quads. A cell is a list of rows, and each row holds devices of one type, length and finger width. `troic.sizing.cells` lists the rows of each cell.

### Order

A row of twelve fingers or fewer takes the best of all its orders. The best order puts each device's centroid nearest the row's centre and then breaks the diffusion least often. The cascode row reads MP5 MP6 MP6 MPR MP5 MP5 MP6, so MP5, MP6 and their replica MPR all have their centroid on the row's centre. A longer row deals the left half out in pairs of fingers, puts odd fingers and series stacks in the middle, and mirrors the left half on the right. The PMOS unit sources read MPT MPT MP3 MP3 MP4 MP4 MB3 MB4 MBN MBABN MP4 MP4 MP3 MP3 MPT MPT.

Such a mirrored row folds in two when its gates and gaps add up to more than 60 um. Its left half becomes the lower row and its right half the upper, so each device of the mirrored pairs has half its fingers in each row, at opposite ends, and keeps its centroid in the middle in x and in y. The unit sources, sixteen fingers of 5.5 um, fold this way, into MPT MPT MP3 MP3 MP4 MP4 MB3 MB4 below and MBN MBABN MP4 MP4 MP3 MP3 MPT MPT above.

### Diffusion

Neighbouring fingers share a diffusion wherever they have a net in common there. A row is therefore a few kit PCells (`nmos` or `pmos` of SG13_dev) side by side, each with its own shared diffusion, 0.4 um apart. Each of the two rows of the unit sources makes four such islands. PCell islands of a PMOS row stand closer than the pSD spacing, so the row's pSD is drawn as one rectangle over the whole row.

### Wiring

The gates leave the row downwards into contacted bands, one band for each gate net, 0.6 um apart. The diffusions leave the row upwards on Metal1 to one Metal2 bus for each net that leaves its strip. A strip that stays alone, as in a series stack, is lengthened to the Metal1 minimum area. Each band and bus runs right on Metal2 to one Metal3 strap for its net, right of the rings. Each port is labelled on its strap. The nets A and B follow the rules of the section Quiet nets instead.

### Dummies and rings

Each row ends in a one-finger dummy at each end, of the row's size. Its gate, source and drain are tied on Metal1 to the ring around the row. The NMOS rows of a cell share one closed ptap1 ring on VSS. The PMOS rows on VDD share one n-well with a closed ntap1 ring. MPAB, MPF and MPABR each have a bulk of their own (A, FL and P1), so each gets its own n-well and ntap1 ring on its bulk, with its dummies on that net. The ring joins its net's strap through a via on its top right corner.

Regions of a cell stack bottom up as NMOS, own wells, then PMOS on VDD, 3.7 um apart from ring to ring. The ntap1's buried n layer needs 3.2 um of p-well between two such rings of different nets (NBL.c).

The kit's ntap1 of 1 um puts its outer contacts 80 nm inside its long edge. Where a side tap meets a corner tap, the side tap's end contact must then sit 100 nm from its end. `ring.fit_inner` grows the ring's height until the side taps have the 60 nm of spare length that this needs.

### Long stacks

A series stack of more than four devices folds into rows of four. MS2's sixteen devices become four rows, whose end nodes join through their buses and straps like any other net.

### Quiet nets

`troic layout amp` hands the mirror rows and the top-level router a set of quiet nets, `troic.sizing.cells.QUIET_NETS`. It names A and B, the gates of MPOUT and MNOUT, Z1 and Z2, the Miller nodes beyond RZ1 and RZ2, the folding nodes TL, TR, BL and BR, and FL and D5, the two ends of the floating source. The troic architecture (section Layout) allows A and B at most 40 fF of extracted wiring each over the whole block, so the leaf cells keep their share small and leave room for the top level's wiring. Z1 and Z2 lie only in zero_resistors and miller_array, which the mirror rows do not draw. The folding nodes and the floating source's ends joined the set after the first extracted runs of the top level, where their wiring cost the loop its phase margin at ff, 85 °C and its GBW at fs, −40 °C (section Top level).

| Shape | Rule for a quiet net |
|---|---|
| Gate band | nearest the row, with two free tracks below it before the next band |
| Gate heads | one contact wide (0.3 um) instead of the gate's length, also for every band below a quiet band, whose heads pass under it |
| Diffusion bus | outermost, with two free tracks between it and the next bus, and one more track of clearance to the ring of another net |
| Island | an island of one device turns so that the quiet net takes the inner strips, and the right end where the two ends differ |
| Rows | rows with a quiet net go to the top of the NMOS region and to the bottom of the other regions, so that straps between regions stay short |
| Strap | nearest the rings; a strap that joins lines at several heights gets two free tracks on each side |
| Ring | a ring on a quiet net joins it where the net's own line crosses the ring's right side, with no line of its own |

Poly over field is the costliest wiring per area, so the narrow heads matter most under the long gates of MNOUT. The island rule gives MN6 in summing_mirror the strips BR B BR, so B has two strips instead of three and its bus starts one finger further right. MP6 in pmos_cascodes turns the same way. In classab_control, MPAB's own well is on A, so its ring joins A's line from the MPAB row.

With A and B alone quiet, at commit 0db2354, summing_mirror, pmos_cascodes, classab_control and output_stage grew from 3,617 to 4,126 um² in all. With the folding nodes and FL and D5 quiet too, unit_sources, summing_mirror, pmos_cascodes and classab_control grow again, and the leaf cells add up to the 18,127 um² of the section Cells.

### Capacitance of A and B

`troic check nodes` sums the extracted capacitance of named nets in one flat netlist. The section Nodes A and B describes it. On a leaf cell, run it on the netlist that signoff's pex leaves in `build/signoff/bb_buffer/netlists`, once for each net that the cell holds.

```
troic check nodes build/signoff/bb_buffer/netlists/output_stage.spice --net A --net B
```

The table compares two runs of `signoff run signoff/bb_buffer.toml --only drc,lvs,pex`: one on the layout of commit 7b5dec1, before the quiet nets, and one at commit 0db2354. Values are in fF.

| Cell | A before | A after | B before | B after | Largest partners after |
|---|---|---|---|---|---|
| summing_mirror | | | 14.45 | 6.56 | B to VSS 3.99, BL 1.36, VCN 1.09 |
| output_stage | 12.03 | 9.00 | 12.22 | 9.50 | A to VDD 6.18, OUT 1.42; B to VSS 8.44, N2 0.75 |
| classab_control | 8.26 | 4.66 | 8.99 | 3.59 | A to VSS 1.79, B 1.45, VABP 1.01; B to VSS 1.56, D5 0.31 |
| pmos_cascodes | 6.90 | 4.10 | | | A to VDD 2.60, VCP 0.55 |
| zero_resistors | 0.49 | 0.49 | 0.50 | 0.50 | A and B to VSS 0.37 each |
| Sum | 27.69 | 18.26 | 36.16 | 20.14 | |

Before, most of it came from neighbours at the least spacing. B's bus in summing_mirror ran 0.3 um beside D5's bus for 55 um, and B coupled 9.55 fF to D5. A's bus in pmos_cascodes ran beside FL's for 22 um (3.81 fF to FL). In classab_control the straps and buses of A and B lay side by side (4.92 fF from A to B). In output_stage the gate heads of MNOUT were as wide as its 3 um gates, and the bands and lines of P1 and N2 ran 0.3 um below those of A and B (3.70 and 2.81 fF).

What is left is mostly the kit's PCells and the substrate. The end caps of the PCell gates and the PCell drain strips stay as they are, and under MNOUT's nine gates of 3 um they are a large part of B's 9.50 fF in output_stage. B's bus in summing_mirror is still 47 um long, because MN6's fingers lie on both sides of the row's centroid. The extraction reports no junction capacitance of the n-well, so the own well of MPAB, which is on A, loads A by more than its figure shows.

## Input quads

`input_quad_n` holds the NMOS pair MN1/MN2 and `input_quad_p` the PMOS pair MP1/MP2, each drawn as a common-centroid quad by `troic.layout.quad`.

Each device is split between two rows. The lower row reads A B B A along the gate and the upper row B A A B, where A is the device on INP and B the one on INN. Both devices therefore share one centroid in x and in y. With more fingers each letter repeats, for example AABBBBAA. The finger count must be a multiple of four, and the finger width and the length must lie on the 5 nm grid and be at least 0.3 um.

Each row is one kit PCell with shared diffusion. The tail sits on the diffusions where an A block meets a B block, and the drains on the others. Each row end has a one-finger dummy tied to the rail. The gates leave the rows into three contacted bands: A below the lower row and above the upper row, B in the band between the rows. Metal2 buses cross each row for DP, DN and TAIL, and Metal3 straps right of the ring join the two rows. A closed ring of four kit taps encloses each quad, ptap1 for the NMOS quad and ntap1 inside one n-well for the PMOS quad.

The quads' ports have names of their own, and the top level maps them.

| Port | input_quad_n | input_quad_p |
|---|---|---|
| INP | INP, gate of MN1 | INP, gate of MP1 |
| INN | INN, gate of MN2 | INN, gate of MP2 |
| DP | TR, drain of MN1 | BR, drain of MP1 |
| DN | TL, drain of MN2 | BL, drain of MP2 |
| TAIL | TN | TP |
| VSS or VDD | VSS, ring, substrate and dummies | VDD, ring, n-well and dummies |

The rail is labelled on the ring's Metal1, the other ports on their Metal3 straps.

## Resistors

`troic.layout.resistor` draws `bias_resistors` (RB, RCN, RCP, RSW) and `zero_resistors` (RZ1, RZ2). Each resistor is a serpentine of equal kit rppd segments of 0.5 um width, standing side by side and joined end to end on Metal1, alternately at the top and the bottom. Each resistor's array has one dummy segment at each end, with both heads tied to the ring. One closed ptap1 ring on VSS encloses the cell, so the substrate terminal of every segment is VSS.

`troic size` chooses the segments. It takes the number of segments nearest to the whole length over the spec file's `[resistors] segment` of 25 um, and solves one segment's length so that all of them, each with its two heads, give the resistance. The kit's rppd heads add about 140 ohm for each segment, so RB drawn as fourteen segments of a fourteenth of its single length would run 1.0% high.

| Resistor | Segments | Segment length |
|---|---|---|
| RB | 14 | 24.2 um |
| RCN | 44 | 24.8 um |
| RCP | 48 | 24.71 um |
| RSW | 67 | 24.785 um |
| RZ1, RZ2 | 15 each | 24.85 um |

The schematic writes every segment as one kit rppd, numbered from the resistor's plus end, for example `XRB_1 NS RB_S1 VSS rppd w=0.5u l=24.2u`. This is what LVS extracts from the drawn segments, and the benches simulate the same segments that the layout has.

Segments of one resistor stand 0.18 um apart, body to body (Gat.b). Resistors of unequal segments stand 0.82 um apart, because one's implant and blocking layers face the other's heads (Sal.b).

## Miller array

`troic.layout.miller` draws CC1 (OUT to Z1) and CC2 (OUT to Z2) as four kit cap_cmim units each, of 12.33 um square. `troic size` solves the unit side so that four units, edges included, give the 0.92 pF of the spec file, and the schematic writes each capacitor as one line with `m=4`.

The units stand in two rows, the lower reading A B B A and the upper B A A B, so both capacitors share one centroid. Each unit's bottom plate (Metal5), which faces the substrate, is on Z1 or Z2 and never on OUT. A Metal5 stub takes each plate out of the array to a Metal4 bus below or above it. One TopMetal1 sheet joins every top plate on OUT. Nothing else is routed over the array. The pins are on Metal3, OUT and Z1 at the left edge and Z2 at the right.

LVS compares only the area of a cap_cmim, so it would also pass one square of the same area. The unit count is held by the schematic and the tests of the generator.

## Ports of the other cells

Each port is named after the top-level net it joins. VDD and VSS also carry the rings, wells and dummies of their cell.

| Cell | Ports |
|---|---|
| bias_core | N1, NS, RN, SU, VABP, VBP, VCP, VSW, VSS |
| startup_stack | SU, VDD, VSS |
| unit_sources | N1, TL, TP, TR, VABN, VBP, VCN, VDD |
| bias_resistors | NS, RN, RP, VCN, VCP, W1, VDD, VSS |
| current_switch | TN, TP, VSW, W1, VDD, VSS |
| summing_mirror | B, BL, BR, D5, VCN, VSS |
| pmos_cascodes | A, FL, RP, TL, TR, VCP, VDD |
| classab_control | A, B, D5, FL, N2, P1, VABN, VABP, VSS |
| output_stage | A, B, N2, OUT, P1, VDD, VSS |
| zero_resistors | A, B, Z1, Z2, VSS |
| miller_array | OUT, Z1, Z2 |

In classab_control, A, FL and P1 are also the n-wells of MPAB, MPF and MPABR. current_switch and classab_control need VDD or VSS only for a ring, and zero_resistors only for its ring and the rppd substrate.

## Pictures

Each picture is a plan view drawn from the cell's GDS by `doc/layout_figures.py`, without contacts and vias. Run it after `troic layout amp` to draw them again. All thirteen pictures show the layout of commit 0db2354. Those of summing_mirror, pmos_cascodes, classab_control and output_stage were drawn at that commit, and the other nine cells have not changed since commit 59fabeb.

![bias_core](layout_bias_core.svg)
![startup_stack](layout_startup_stack.svg)
![unit_sources](layout_unit_sources.svg)
![bias_resistors](layout_bias_resistors.svg)
![input_quad_n](layout_input_quad_n.svg)
![input_quad_p](layout_input_quad_p.svg)
![current_switch](layout_current_switch.svg)
![summing_mirror](layout_summing_mirror.svg)
![pmos_cascodes](layout_pmos_cascodes.svg)
![classab_control](layout_classab_control.svg)
![output_stage](layout_output_stage.svg)
![zero_resistors](layout_zero_resistors.svg)
![miller_array](layout_miller_array.svg)

## Results

These results come from `signoff run signoff/bb_buffer.toml --only drc,lvs,pex` at commit 0db2354, which passed drc, lvs and pex on all thirteen cells and ran no other check. The last full sign-off, `make` at commit 59fabeb, ended SIGNOFF OPEN, with drc, lvs, pex, rebuilt and lock passing and only rows of the pending list open. Between the two commits only summing_mirror, pmos_cascodes, classab_control and output_stage changed. The DRC run leaves out the density and antenna rules, as signoff does for a cell without `density = true`.

| Cell | DRC | LVS | Extracted wiring |
|---|---|---|---|
| bias_core | no violation | 10 devices and 9 ports match | 177.4 fF, 335 resistors |
| startup_stack | no violation | 16 devices and 3 ports match | 79.6 fF, 199 resistors |
| unit_sources | no violation | 7 devices and 8 ports match | 131.2 fF, 200 resistors |
| bias_resistors | no violation | 173 devices and 8 ports match | 654.4 fF, 617 resistors |
| input_quad_n | no violation | 2 devices and 6 ports match | 29.4 fF, 160 resistors |
| input_quad_p | no violation | 2 devices and 6 ports match | 31.2 fF, 125 resistors |
| current_switch | no violation | 4 devices and 6 ports match | 45.9 fF, 146 resistors |
| summing_mirror | no violation | 4 devices and 6 ports match | 120.3 fF, 165 resistors |
| pmos_cascodes | no violation | 3 devices and 7 ports match | 42.0 fF, 67 resistors |
| classab_control | no violation | 6 devices and 9 ports match | 33.8 fF, 227 resistors |
| output_stage | no violation | 5 devices and 7 ports match | 63.0 fF, 216 resistors |
| zero_resistors | no violation | 30 devices and 5 ports match | 124.9 fF, 147 resistors |
| miller_array | no violation | 2 devices and 3 ports match | 70.5 fF, 18 resistors |

The benches still run on bb_buffer's schematic, which is now the hierarchy of leaf cells. Two runs of `signoff run signoff/bb_buffer.toml --only spec` compare it with the flat netlist that came before: one at commit d305f33 (flat, one rppd and one cap_cmim square each) and one on the netlists of commit df3acec (hierarchical, rppd segments and cap_cmim units). Over all 286 figures of both supplies, these are the largest changes.

| Figure | Largest change | Where |
|---|---|---|
| iq_total | +0.018 uA | sf, 85 °C |
| dc_gain | −0.014 dB | fs, −40 °C |
| gbw | −0.012 MHz (−0.9%) | tt, −40 °C |
| phase_margin | +1.21° (61.51° to 62.72°) | ff, 85 °C |
| swing_high, swing_low | under 0.001 mV | |
| vos_sys | under 0.001 mV | |
| stack_saturation | +0.06 mV | tt, 85 °C |
| offset, mean ± 3σ of 40 samples | −2.79 to 2.65 mV became −2.76 to 3.15 mV | tt |

The hierarchy alone changes nothing. The loop bench run by hand in ngspice on the hierarchical netlist and on a flat netlist with the same segments and units agrees to five digits at tt, 27 °C and at ff, 85 °C. The phase margin rises because RZ1 and RZ2 are now simulated as the fifteen segments that the layout draws, which spread their capacitance to the substrate along the resistor instead of putting half of it on A and B. GBW falls by under 1% with the units' capacitance. The offset samples differ because the mismatch draws follow the devices' order in the netlist. Over 500 samples, `make mc` gives a 3σ of 3.14 mV on the hierarchical netlist (commit a29a740, `runs/mc_offset.md`) against 3.20 mV on the flat one (commit a530a73).

## Checks of the project

`make` runs `troic check layout` on every cell with MOS rows. It fails a cell unless every gate lies in a closed tap ring of its kind, closed in Activ and in Metal1, every PMOS ring's gates lie in one n-well, and every row starts and ends with a dummy on its ring's net. Its tests cut a ring in Activ alone and in Metal1 alone and delete one dummy, on in-memory copies of the generated quads, of bias_core, classab_control (the own well of MPAB), output_stage and startup_stack, and each case must fail.

## Nodes A and B

The troic architecture (section Layout) holds the extracted capacitance of node A, the gate of MPOUT, and of node B, the gate of MNOUT, under 40 fF each beyond the device gates. `troic check nodes` reads it from an extracted netlist.

```
troic check nodes build/signoff/bb_buffer/netlists/output_stage.spice --net A --net B --limit 40
```

For each net the check sums every capacitor element that has at least one terminal on the net, and prints one line such as `cap_a_ff = 12.0307`. The pieces of a net count as the net. With resistance extraction, signoff names them NET__something, such as A__label0xt14, while AB and xdut_A are other nets. A capacitor between two pieces of one net adds nothing, and a capacitor between A and B counts on both. Gate capacitance lives in the MOS models and not in capacitor elements, so the sum is the capacitance beyond the gates. Subcircuit instances, such as the MOS devices and cap_cmim, are not summed.

The check reads values with the scales f, p, n, u and m, plain exponents, the forms `c=` and `m=`, and continuation lines. It fails when the file cannot be read, when a named net has no piece or no capacitor, and when a capacitor line cannot be read, for example a garbled value, a model name, a negative value or an unknown key. It reads one flat subcircuit only, so it also refuses a hierarchy such as the schematic of bb_buffer, and a netlist that includes other files. With `--limit` it prints every figure and then exits non-zero if any net lies above the limit.

### In the sign-off run

The bench nodes of `signoff/bb_buffer.toml` runs the check on the netlist that signoff hands it in `$SIGNOFF_NETLIST`, without a limit. The rows node_a_cap and node_b_cap judge its two figures at 40 fF. Magic extracts one netlist for every corner, so the bench gives this as its `no_corners` reason, and signoff runs it at each of the five corners with the same result.

bb_buffer has no layout yet. signoff then hands the command the schematic of bb_buffer in place of an extracted netlist, and the check refuses it at every corner. signoff counts each row as failed for want of a layout, and its item on the schematic, such as node_a_cap/schematic, as a run that gave no value. `signoff/pending` lists all four items as open.

### Figures

| Netlist | A | B |
|---|---|---|
| output_stage, extracted alone | 12.03 fF | 12.22 fF |
| bb_buffer | not measured, no layout yet | not measured, no layout yet |

The leaf cell holds only the part of each net that lies inside output_stage. The top level adds the parts in pmos_cascodes, summing_mirror, classab_control and zero_resistors, and the wiring between the cells.

### Hand check

Two Metal2 rectangles, 100 um long and 1 um and 10 um wide, each labelled A, were extracted alone with `signoff extract` in a scratch configuration with `parasitics = "c"`. The nominal Metal2 values of the kit's Magic extraction rules are 18.180 aF/um² to the substrate and 34.798 aF/um of perimeter.

| Wire | Area term | Perimeter term | By hand | Check |
|---|---|---|---|---|
| 100 × 1 um | 1.818 fF | 7.029 fF | 8.847 fF | 8.8472 fF |
| 100 × 10 um | 18.180 fF | 7.656 fF | 25.836 fF | 25.8356 fF |

`tests/test_check_nodes.py` reads both values from the kit and holds the check on the two extracted netlists within 2% of the hand figure. It also holds the sums of the output_stage netlist to a second, plain sum of its capacitor lines.

## The PCell bridge

`troic layout amp` collects every device variant that its generators need and makes them in one KLayout run, then the guard rings, whose size follows from the rows, in a second. The bridge script `src/troic/layout/pcell_bridge.py` runs in `klayout -zz -r` with `KLAYOUT_PATH` set to the kit's klayout folder and the technology sg13g2. gdstk reads the result and places the cells. The bridge stops with an error that names the variant when a device or parameter name is unknown, when a value cannot be read, or when a PCell draws no body or a MOS no contacts.
