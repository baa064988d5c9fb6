# Resistor cells

The rppd resistors of bb_buffer are drawn in two cells. `bias_resistors` holds RB, RCN, RCP and RSW, and `zero_resistors` holds the nulling resistors RZ1 and RZ2. The generator `troic.layout.resistor` draws any list of series resistors as one such cell.

## Ports

| Cell | Port | Resistor end |
|---|---|---|
| bias_resistors | NS | RB |
| | VCN, RN | RCN |
| | RP, VCP | RCP |
| | VDD, W1 | RSW |
| | VSS | RB, guard ring, substrate and dummies |
| zero_resistors | Z1, A | RZ1 |
| | Z2, B | RZ2 |
| | VSS | guard ring, substrate and dummies |

Each port is a Metal3 pin over the guard ring, so at the cell's edge. A resistor end leaves the cell at the top or at the bottom, depending on which head of its segment is free, and VSS sits on the ring's left side. A resistor end on VSS is tied to the ring and has no pin of its own.

## Use

You make the PCell variants and the cell in two steps:

```python
from troic.layout import bridge, resistor

rows = [resistor.Resistor("RZ1", ("Z1", "A"), 0.5e-6, 26.9e-6, 14),
        resistor.Resistor("RZ2", ("Z2", "B"), 0.5e-6, 26.9e-6, 14)]
pcells = bridge.make_pcells(resistor.pcell_variants(rows), "build/pcells/zero.gds")
cell = resistor.resistor_cell("zero_resistors", rows, pcells)
```

Any object with the attributes `name`, `nodes` (plus, minus), `w`, `l` and `series` serves as a resistor. `l` is the length of one segment in metres and `series` the number of segments. The generator draws exactly these segments and chooses neither their count nor their length.

To lay out both cells from their schematics for sign-off, run this from the project's root:

```
PYTHONPATH=src .venv/bin/python tests/resistor_cells.py
```

It reads `cells/bias_resistors.spice` and `cells/zero_resistors.spice` and writes `build/gds/bias_resistors.gds` and `build/gds/zero_resistors.gds`.

## Schematic form

LVS compares each cell with a schematic of this form. Every segment is one kit rppd whose third terminal is VSS, and the segments of one resistor are numbered from its plus end.

```
.subckt zero_resistors A B Z1 Z2 VSS
XRZ1_1 Z1 RZ1_S1 VSS rppd w=0.5u l=26.9u
XRZ1_2 RZ1_S1 RZ1_S2 VSS rppd w=0.5u l=26.9u
...
XRZ1_14 RZ1_S13 A VSS rppd w=0.5u l=26.9u
...
.ends zero_resistors
```

The dummies are not part of the schematic. LVS drops them as shorted devices and merges each resistor's segments into one.

## Structure

Each resistor is a row of equal kit rppd PCells (`rppd` of the SG13_dev library, no bend) standing side by side. Metal1 joins segment k to segment k + 1 at the top when k is odd and at the bottom when k is even, so the current runs up and down the row. Each row has one dummy segment at each end, and both heads of a dummy are tied to the ring on Metal1.

The resistors stand left to right in the order given. One closed ring of four ptap1 taps on VSS encloses them all, so the substrate terminal of every segment is VSS.

A free end that is not on VSS takes a via to a Metal2 riser, which runs straight across the ring to a via and the Metal3 pin.

## Spacing

| Distance | Value | Limit |
|---|---|---|
| Segment body to body in one resistor | 0.18 um | Gat.b; 0.175 um fails |
| Body to body between resistors of equal segments | 0.18 um | as above |
| Body to body between resistors of unequal segments | 0.82 um | Sal.b; 0.815 um fails |
| PCell extent to the ring's active | 0.4 um | EXTB.c |

Between equal neighbours the SalBlock, pSD and EXTBlock of both merge. Where a longer segment stands beside a shorter one, its body's implant and blocking layers face the shorter one's head, and only the wider space passes.

## Limits

The generator refuses, with a ValueError that names the resistor, a width or segment length off the 5 nm grid, a width or segment length under the kit's 0.5 um, a segment count under 1 or not whole, and a net that two free ends would share. It also refuses a PCell whose body, heads or extent differ from what the rows were spaced for.

## Results

These figures come from `signoff run signoff/bb_buffer.toml --only drc,lvs,pex` with the segments of the committed schematics. The resistance is the DC value in ngspice at tt, 27 °C, with the kit's `res_typ` models.

| Cell | Segments | Size | Area | DRC | LVS | Schematic R | Extracted R (rc) |
|---|---|---|---|---|---|---|---|
| bias_resistors | RB 16 × 21.4 um | 109.28 × 37.22 um | 4067 um² | clean | 146 devices match | 176.12 kΩ | 176.35 kΩ |
| | RCN 40 × 27.575 um | | | | | 565.72 kΩ | 566.24 kΩ |
| | RCP 40 × 29.975 um | | | | | 614.47 kΩ | 614.99 kΩ |
| | RSW 50 × 33.58 um | | | | | 859.62 kΩ | 860.27 kΩ |
| zero_resistors | RZ1, RZ2 14 × 26.9 um | 24.40 × 30.54 um | 745 um² | clean | 28 devices match | 193.20 kΩ each | 193.41 kΩ each |

The extracted resistance adds the Metal1 joints and the pin wiring, 0.08% to 0.13% of each resistor.

Magic warns once for each dummy that the device misses a terminal. Both ends of a dummy lie on VSS, so Magic connects the remainder to VSS, which is what the layout means.
