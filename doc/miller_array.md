# Miller array

The two Miller capacitors of bb_buffer are drawn as one common-centroid array of equal cap_cmim units. CC1 runs from OUT to Z1 and CC2 from OUT to Z2. The generator `troic.layout.miller.miller_array` draws the cell `miller_array`, and `scripts/miller_array_gds.py` writes it alone into `build/gds/miller_array.gds` for sign-off.

## Ports

| Port | Net of | Where |
|---|---|---|
| OUT | the top plates (TopMetal1) of every unit | left edge, at mid-height |
| Z1 | the bottom plates (Metal5) of CC1 | left edge, below the array |
| Z2 | the bottom plates (Metal5) of CC2 | right edge, below the array |

Each port is a labelled Metal3 pin, since the top level routes on Metal2 and Metal3. The schematic is `cells/miller_array.spice`.

## Input

You give `miller_array(name, capacitors, pcells)` two capacitors, each with `name`, `nodes` (top, bottom), `w` and `l` of one unit in metres, and `units`. The class `miller.Capacitor` holds these fields. `pcell_variants(capacitors)` lists the one kit PCell variant (device `cmim`) that the array needs. Make it with `bridge.make_pcells` and pass the result as `pcells`.

The generator draws exactly what you give it, and refuses with a ValueError that names the capacitor:

- a unit width or length off the 5 nm grid,
- a unit width or length under 1.14 um (MIM.a),
- a unit area under 1.3 um² (MIM.f) or over 5625 um² (MIM.g),
- units of CC2 that differ in size from those of CC1,
- an odd unit count, fewer than two units, or unequal counts of CC1 and CC2,
- a top plate that is not shared, or a bottom plate on the top plate's net or on the other capacitor's.

## Structure

The units stand in two rows with one column for each unit of a capacitor, so each row holds half the units of each. The lower row of four and four reads A B B A and the upper row B A A B, where A is a unit of CC1 and B one of CC2. The upper row is always the complement of the lower, so both capacitors share one centroid in x and in y. For other counts the first half of a row alternates and the second half mirrors it, or mirrors its complement where the half has an odd length (A B for two units, A B A B A B for six).

Each unit is the kit's `cmim` PCell of the SG13_dev library, with its own Metal5 bottom plate. A Metal5 stub takes each plate out of the array, downward from the lower row and upward from the upper row, to a Metal4 bus. Below the array the Z1 bus lies nearer, above the array the Z2 bus. Side lines on Metal4 join the Z1 buses on the left and the Z2 buses on the right. A stub of the farther net crosses the nearer bus on Metal5.

One TopMetal1 sheet covers the whole array and joins every top plate. It reaches 0.6 um past the outer MIM edges, flush with the outer plates (MIM.e). A TopMetal1 strap leaves the sheet to the left, over the Z1 side line, to a stack of TopVia1, Via4 and Via3 that ends in the OUT pin. Over the array there are only the MIM units, their Metal5 plates and the OUT sheet.

## Netlist form

The schematic writes each capacitor as one line with `m`, for example `XCC1 OUT Z1 cap_cmim w=12.355u l=12.355u m=4`. Signoff's LVS merges the four drawn units and matches this line without a property error. Four separate lines of one unit each match as well. In ngspice, `m=4` gives the same capacitance as four separate lines.

LVS compares only the area of a cap_cmim. One square of 24.71 um therefore matches four units of 12.355 um, although the model gives it 0.43% less capacitance, since it has less edge.

## Results

These figures come from `signoff run signoff/bb_buffer.toml --only drc,lvs,pex` on four and four units of 12.355 um.

| Cell | DRC | LVS | Extraction (rc) | Area |
|---|---|---|---|---|
| miller_array | clean | match | done | 2112.09 um² |

The DRC run leaves out the density and antenna rules, as signoff does for a cell without `density = true`.

The capacitances below come from ngspice at 1 MHz with `cornerCAP.lib cap_typ` at 27 °C. The schematic is `cells/miller_array.spice` and the extracted netlist is `build/signoff/bb_buffer/netlists/miller_array.spice`.

| Capacitance | Schematic | Extracted |
|---|---|---|
| OUT to Z1 | 923.78 fF | 932.23 fF |
| OUT to Z2 | 923.78 fF | 931.88 fF |
| Z1 to Z2 | none | 18.08 fF |
| OUT to substrate | none | 7.12 fF |
| Z1 to substrate | none | 14.53 fF |
| Z2 to substrate | none | 14.40 fF |

Most of the coupling from Z1 to Z2 lies between the sides of neighbouring plates of CC1 and CC2, across the 0.6 um gap. The extra capacitance from OUT to Z1 and Z2 lies between the TopMetal1 sheet and the Metal5 margins around each MIM.
