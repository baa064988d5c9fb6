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

## Top level

`troic layout amp` places the thirteen leaf cells in a floor plan, brings every leaf pin out to a routing grid and routes the nets between the cells. The code is in `src/troic/layout/top.py` and `src/troic/layout/router.py`. It writes `build/gds/bb_buffer.gds`, which holds the top cell, the leaf cells and the kit's PCells.

![bb_buffer floor plan](layout_bb_buffer.svg)

The picture shows each leaf cell as a box and the top cell's own Metal2 and Metal3, drawn by `doc/layout_figures.py` from the layout of commit 40270ad.

### Floor plan

Two columns of cells face a routing channel 12 um wide, the hub. The left column keeps its Metal3 straps on its right. The right column is mirrored, so its straps lie on its left, and both columns reach the hub without crossing a cell. The bias resistors and the Miller array lie along the bottom edge with their pins facing up.

| Cell | Orientation | Lower left (um) | Size (um) |
|---|---|---|---|
| unit_sources | N | 20.96, 143.16 | 73.64 × 26.66 |
| input_quad_n | FN | 107.42, 139.50 | 21.77 × 11.53 |
| current_switch | FN | 145.74, 116.37 | 27.70 × 27.29 |
| pmos_cascodes | FN | 107.08, 116.16 | 33.96 × 19.04 |
| bias_core | N | 6.39, 91.77 | 62.47 × 35.41 |
| classab_control | N | 73.16, 91.77 | 21.74 × 46.88 |
| output_stage | FN | 107.10, 91.77 | 54.94 × 19.62 |
| input_quad_p | FN | 107.40, 68.87 | 16.42 × 18.64 |
| summing_mirror | N | 12.39, 59.37 | 82.43 × 28.02 |
| zero_resistors | FN | 128.05, 58.78 | 25.76 × 28.49 |
| startup_stack | N | 22.76, 39.36 | 71.78 × 15.54 |
| bias_resistors | FS | 6.99, 6.38 | 127.64 × 28.44 |
| miller_array | FS | 139.10, 6.34 | 61.82 × 34.06 |

Positions are measured from the block's lower left corner. N is the cell as drawn, FN mirrors it left to right and FS top to bottom. The cells keep 4.2 um between their boxes, more than the 3.7 um that the buried n layer of the ntap1 rings needs (NBL.c).

The placement follows the signal. The class-AB control, the output stage, the PMOS cascodes and the zero resistors, which hold nodes A and B, gather round one stretch of the hub, and the output stage sits level with the control's A and B straps. The NMOS input pair sits high, beside the unit sources and the PMOS cascodes that take its drains TL and TR. The PMOS input pair sits low, beside the summing mirror that takes its drains BL and BR. The PMOS sources lie at the top, the NMOS mirrors and the start-up stack at the bottom and the bias core at the left. The Miller array lies at the right, and no net runs over it.

### Routing

The router works on a grid of 0.6 um. Metal2 runs only vertically and Metal3 only horizontally, each wire 0.3 um wide, and a Via2 with a pad on both metals joins them at a grid node. Each node carries one net at most, so wires of two nets keep 0.3 um apart, over the 0.21 um that M2.b and M3.b ask. A node within 0.36 um of a cell's box, a pin stub or a rail of another net is blocked.

Each leaf pin reaches the grid in one of three ways.

| Pin | Reached by |
|---|---|
| Metal3 strap beside MOS rows | a Metal2 stub from a Via2 on the strap, under the straps to its right, at a free row clear of the cell's Metal2 and Via2, with a free row between two stubs |
| Metal3 pad at the edge of a resistor or the Miller array | the pad's own metal, run straight out of the cell's nearest side |
| Metal1 ring of an input quad | the ring's Metal1, run up out of the cell to a Via1 and a Metal2 pad |

Each pin also keeps the Metal3 node one track further out for its net, so that no other net can wall it in.

The quiet nets of `troic.sizing.cells.QUIET_NETS` are routed first. Every track beside a quiet net's wire then costs six track lengths more for the nets that follow. The other nets follow with the most terminals first, and VDD and VSS come last. A net with several terminals grows as one tree, joining the nearest terminal first. When a net finds no path, the router moves it up behind the quiet nets and starts again, at most eight times, and then stops with an error that names the net.

VDD and VSS run on Metal3 rails 2 um wide along the top and the bottom edge. Each leaf cell's supply pin joins its rail through the grid.

### Ports

| Port | Metal | Place (um from the lower left corner) |
|---|---|---|
| VDD | Metal3, the top rail, labelled at its left end | 4.0, 175.4 |
| VSS | Metal3, the bottom rail, labelled at its left end | 4.0, 1.0 |
| INP | Metal3 pad of 1 × 1 um on the right edge | 206.4, 111.6 |
| INN | Metal3 pad of 1 × 1 um on the right edge | 206.4, 108.6 |
| OUT | Metal3 pad of 1 × 1 um on the right edge | 206.4, 63.0 |

A signal port goes to the left or the right edge, whichever is nearer the mean of its pins, at the grid row nearest their mean height that has three free tracks round it.

### Area

The block is 207.0 × 176.4 um, 36,515 um², against the 20,000 um² of the stretch row area, which it misses. The share of each group is the sum of its cells' boxes.

| Group | Cells | Area (um²) | Share of the block |
|---|---|---|---|
| Bias | bias_core, startup_stack, bias_resistors | 6,958 | 19% |
| Input stage | input_quad_n, input_quad_p, current_switch, unit_sources | 3,276 | 9% |
| Folding and summing | pmos_cascodes, summing_mirror | 2,956 | 8% |
| Class-AB control and output | classab_control, output_stage | 2,097 | 6% |
| Compensation | zero_resistors, miller_array | 2,839 | 8% |
| Routing, gaps and margin | the hub, the gaps between cells, the rails and the 6 um margin | 18,388 | 50% |

The leaf cells alone take 18,127 um², so the stretch row needs smaller leaf cells as well as a tighter floor plan. The two core columns are of unequal height, which leaves the top right and the lower left corners empty.

### Simulator

signoff simulates the benches with the KLU solver on one thread (`[spice]` in `signoff/bb_buffer.toml`). On the first extracted netlist of the top level, at commit a14fbb5, ngspice's default Sparse 1.3 took about 110 s for the loop bench's operating point and 165 s for its AC sweep at tt, 27 °C. KLU took under 15 s for the whole run and printed the same gain, GBW and phase margin to six digits. On the schematic, `signoff sim signoff/bb_buffer.toml op loop swing --schematic` at commit 71cfe6c gave all 270 figures of both supplies within 2.6·10⁻⁴ of each other with and without KLU, the largest difference being 0.0046° of phase margin at sf, 85 °C.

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
| Island | an island of one device with one quiet net turns so that the quiet net takes the inner strips, and the right end where the two ends differ |
| Rows | rows with a quiet net go to the top of the NMOS region and to the bottom of the other regions, so that straps between regions stay short |
| Strap | nearest the rings; a strap that joins lines at several heights gets two free tracks on each side |
| Ring | a ring on a quiet net joins it where the net's own line crosses the ring's right side, with no line of its own |

Poly over field is the costliest wiring per area, so the narrow heads matter most under the long gates of MNOUT. The island rule turns only an island with one quiet net. With A and B alone quiet, at commit 0db2354, it gave MN6 in summing_mirror the strips BR B BR, so that B had two strips instead of three, and turned MP6 in pmos_cascodes the same way. Since BR and TR are quiet too, both nets of those islands are quiet, and MN6 and MP6 keep their drawn order B BR B and A TR A. In classab_control, MPAB's own well is on A, so its ring joins A's line from the MPAB row.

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

Each picture is a plan view drawn from the cell's GDS by `doc/layout_figures.py`, without contacts and vias. Run it from the project's root after `troic layout amp` to draw them again, with the floor plan of the section Top level. All thirteen pictures show the layout of commit 40270ad. Those of unit_sources, summing_mirror, pmos_cascodes and classab_control were drawn at that commit, output_stage has not changed since commit 0db2354, and the other eight cells have not changed since commit 59fabeb.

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

These results come from `signoff run signoff/bb_buffer.toml` at commit 40270ad, which ended SIGNOFF OPEN. drc, lvs, pex, rebuilt and lock passed, and only items of the pending list stayed open: the two design targets gbw_target and phase_margin_target, and the fault pmos_half_width, which the troic architecture expects to go uncaught. The DRC run leaves out the density and antenna rules, as signoff does for a cell without `density = true`.

| Cell | DRC | LVS | Extracted wiring |
|---|---|---|---|
| bb_buffer | no violation | 264 devices and 5 ports match | 1933 fF, 3821 resistors |
| bias_core | no violation | 10 devices and 9 ports match | 177.4 fF, 335 resistors |
| startup_stack | no violation | 16 devices and 3 ports match | 79.6 fF, 199 resistors |
| unit_sources | no violation | 7 devices and 8 ports match | 116.8 fF, 210 resistors |
| bias_resistors | no violation | 173 devices and 8 ports match | 654.4 fF, 617 resistors |
| input_quad_n | no violation | 2 devices and 6 ports match | 29.4 fF, 160 resistors |
| input_quad_p | no violation | 2 devices and 6 ports match | 31.2 fF, 125 resistors |
| current_switch | no violation | 4 devices and 6 ports match | 45.9 fF, 146 resistors |
| summing_mirror | no violation | 4 devices and 6 ports match | 96.7 fF, 137 resistors |
| pmos_cascodes | no violation | 3 devices and 7 ports match | 38.4 fF, 67 resistors |
| classab_control | no violation | 6 devices and 9 ports match | 31.9 fF, 219 resistors |
| output_stage | no violation | 5 devices and 7 ports match | 63.0 fF, 216 resistors |
| zero_resistors | no violation | 30 devices and 5 ports match | 124.9 fF, 147 resistors |
| miller_array | no violation | 2 devices and 3 ports match | 70.5 fF, 18 resistors |

LVS of bb_buffer matches the flattened layout against the hierarchical schematic `cells/bb_buffer.spice`, after signoff merges the series rppd segments and drops the shorted dummies.

### Schematic and extracted netlist

Every binding row now runs on the extracted netlist of bb_buffer at all 15 corner-temperatures, the offset row with its 40 samples at tt. The table sets the worst point of each row in that sign-off run beside the worst point of `signoff sim signoff/bb_buffer.toml op loop swing offset --schematic` at the same commit, 40270ad.

| Row | Limit | Schematic | Extracted | Change at the same point, largest |
|---|---|---|---|---|
| iq_total | at most 15 uA | 13.778 uA at ff, 85 °C | 13.833 uA at ff, 85 °C | +0.055 uA at ff, 85 °C |
| dc_gain | at least 60 dB | 65.79 dB at ff, −40 °C | 65.99 dB at ff, −40 °C | +0.39 dB at fs, −40 °C |
| gbw | at least 1 MHz | 1.156 MHz at sf, −40 °C | 1.015 MHz at fs, −40 °C | −0.250 MHz at fs, −40 °C (1.265 to 1.015) |
| phase_margin | at least 55° | 62.72° at ff, 85 °C | 55.24° at ff, 85 °C | −7.48° at ff, 85 °C |
| swing_high | at most 100 mV | 16.91 mV at ss, 85 °C | 18.61 mV at ss, 85 °C | +1.80 mV at ff, 85 °C |
| swing_low | at most 100 mV | 43.07 mV at ss, 85 °C | 44.23 mV at ss, 85 °C | +1.21 mV at ff, 27 °C |
| offset, mean ± 3σ of 40 samples | within ±6 mV | −2.76 to 3.15 mV | −2.91 to 3.52 mV | +0.37 mV on the upper bound |

All seven binding rows are met after extraction, phase_margin by 0.24° and gbw by 1.5%. Extraction costs 3.8° to 7.5° of phase margin over the 15 points and up to 4% of GBW, except at fs, −40 °C, where GBW falls by 20%. The design targets of the troic architecture (section Margins of the sized design) leave room for extraction, but not this much. gbw_target misses 1.15 MHz at fs and sf, −40 °C, and phase_margin_target misses 60° at ff, 27 °C and ff, 85 °C. Both stay in `signoff/pending` with their figures.

At fs, −40 °C MPF carries almost no current, so FL is a high-impedance node and its wiring sets a low pole. In the extracted netlist of commit 89978c8, removing only the capacitors on FL took GBW there from 0.948 to 1.227 MHz. At ff, 85 °C removing every extracted capacitor gave back 63.5° of phase margin, and no single net's capacitors held more than 3.2° of the loss. These layouts were tried in this order, each on the extracted netlist:

| Layout | gbw at fs, −40 °C | phase_margin at ff, 85 °C |
|---|---|---|
| First top level, leaf cells before the quiet nets, A at 46.3 fF and B at 47.3 fF, commit e367693 | 0.867 MHz | 51.79° |
| A and B quiet in the leaf cells, the cells of A and B round the hub, commit 690950f | 0.930 MHz | 53.51° |
| Each input pair beside the cells that take its drains, commit 89978c8 | 0.948 MHz | 54.57° |
| Folding nodes, FL and D5 quiet too, commit 71cfe6c | 1.015 MHz | 55.24° |
| Zero resistors at the hub and the PMOS pair beside them, not kept | 1.018 MHz | 55.20° |

The figures of commits e367693, 690950f and 71cfe6c come from `signoff run` with `--only drc,lvs,pex,spec`, the others from `signoff sim signoff/bb_buffer.toml loop --corner ff,fs`.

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

signoff hands the command the extracted netlist of bb_buffer. Before the top level was drawn it handed the schematic instead, which the check refuses.

### Figures

The figures come from the sign-off run at commit 40270ad. The leaf rows are the check on each leaf cell's own extracted netlist, and the top row is the check on the extracted netlist of bb_buffer, which holds the leaf cells' part and the wiring between the cells.

| Netlist | A | B |
|---|---|---|
| summing_mirror | | 8.01 fF |
| output_stage | 9.00 fF | 9.50 fF |
| classab_control | 4.87 fF | 3.77 fF |
| pmos_cascodes | 5.08 fF | |
| zero_resistors | 0.49 fF | 0.50 fF |
| Sum of the leaf cells | 19.45 fF | 21.78 fF |
| bb_buffer, extracted | 31.51 fF | 32.57 fF |

Both rows are met. The top level adds 12.1 fF on A and 10.8 fF on B. Its router joins A's four cells with 88.8 um of track and B's with 75.0 um, and the rest is coupling to the nets beside them.

The phase margin at ff, 85 °C is 62.72° on the schematic and 55.24° on the extracted netlist. `troic size` predicts −0.0498° per fF on A and −0.0320° per fF on B there (the sizing report, section Phase margin sensitivity), so the figures above should cost 1.57° + 1.04° = 2.61°. Removing every capacitor on A and B from the extracted netlist of commit 71cfe6c and running its loop bench again at ff, 85 °C gave 58.16° against 55.24°, a loss of 2.92°. The rest of the 7.48° comes from the other nets, mostly through their capacitance to the substrate (section Schematic and extracted netlist).

### Hand check

Two Metal2 rectangles, 100 um long and 1 um and 10 um wide, each labelled A, were extracted alone with `signoff extract` in a scratch configuration with `parasitics = "c"`. The nominal Metal2 values of the kit's Magic extraction rules are 18.180 aF/um² to the substrate and 34.798 aF/um of perimeter.

| Wire | Area term | Perimeter term | By hand | Check |
|---|---|---|---|---|
| 100 × 1 um | 1.818 fF | 7.029 fF | 8.847 fF | 8.8472 fF |
| 100 × 10 um | 18.180 fF | 7.656 fF | 25.836 fF | 25.8356 fF |

`tests/test_check_nodes.py` reads both values from the kit and holds the check on the two extracted netlists within 2% of the hand figure. It also holds the sums of the output_stage netlist to a second, plain sum of its capacitor lines.

## The PCell bridge

`troic layout amp` collects every device variant that its generators need and makes them in one KLayout run, then the guard rings, whose size follows from the rows, in a second. The bridge script `src/troic/layout/pcell_bridge.py` runs in `klayout -zz -r` with `KLAYOUT_PATH` set to the kit's klayout folder and the technology sg13g2. gdstk reads the result and places the cells. The bridge stops with an error that names the variant when a device or parameter name is unknown, when a value cannot be read, or when a PCell draws no body or a MOS no contacts.
