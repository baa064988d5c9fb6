# Input quads

The two input pairs of bb_buffer are drawn as common-centroid quads. `input_quad_n` holds the NMOS pair MN1/MN2 and `input_quad_p` the PMOS pair MP1/MP2. You make both with `troic layout amp`, which writes `build/gds/input_quad_n.gds` and `build/gds/input_quad_p.gds`.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP | input | gate of MN1 (MP1) |
| INN | input | gate of MN2 (MP2) |
| DP | output | drain of MN1 (MP1) |
| DN | output | drain of MN2 (MP2) |
| TAIL | inout | common source, fed by the tail current source |
| VSS | supply | `input_quad_n` only. Guard ring, substrate and dummies |
| VDD | supply | `input_quad_p` only. Ring, n-well (the pair's bulk) and dummies |

The signal ports are Metal3 straps right of the ring. The rail is labelled on the ring's Metal1. The schematics are `cells/input_quad_n.spice` and `cells/input_quad_p.spice`.

## Sizes

Until `troic size` writes the device table, the quads take the first sizes of the troic architecture, section Offset budget.

| Cell | W of each device | L | Fingers of each device | Finger width |
|---|---|---|---|---|
| input_quad_n | 12.5 um | 2 um | 4 | 3.125 um |
| input_quad_p | 25 um | 1 um | 4 | 6.25 um |

The generator `troic.layout.quad.input_quad` takes W, L and the finger count. The finger count must be a multiple of four. The finger width and the length must lie on the 5 nm grid and be at least 0.3 um, so that the gate heads take a contact.

## Structure

Each device is split between two rows. The lower row reads A B B A along the gate and the upper row B A A B, where A is the device on INP and B the one on INN. Both devices therefore share one centroid in x and in y. With more fingers each letter repeats, for example AABBBBAA.

Each row is one kit PCell (`nmos` or `pmos` of the SG13_dev library) with shared diffusion. The tail sits on the diffusions where an A block meets a B block, and the drains on the others. Each row end has a one-finger dummy on its own active area, with its gate, source and drain tied to the rail. LVS drops the dummies as shorted devices, so the schematics leave them out.

The gates leave the rows into three contacted bands. A is contacted below the lower row and above the upper row, and B in the band between the rows. Metal2 buses cross each row for DP, DN and TAIL, and Metal3 straps right of the ring join the two rows.

A closed ring of four kit taps encloses each quad. The NMOS quad has a ring of ptap1, the PMOS quad a ring of ntap1 inside one n-well that covers the whole quad. Metal1 patches close the ring's metal at the corners.

## Results

These figures come from `make` (`signoff run signoff/bb_buffer.toml`, figures in `build/signoff/bb_buffer/report.json`).

| Cell | DRC | LVS | Extraction (rc) | Area |
|---|---|---|---|---|
| input_quad_n | clean | match | done | 251.01 um² |
| input_quad_p | clean | match | done | 306.07 um² |

The DRC run leaves out the density and antenna rules, as signoff does for a cell without `density = true`. `make` runs `troic check layout` on both quads. The check gives each gate to the innermost closed tap ring of its kind around it, ptap for NMOS and ntap for PMOS. It fails a cell unless every gate has such a ring, each ring is closed in Metal1 as well as in active area, the gates of a PMOS ring lie in one n-well, and every row of a ring starts and ends with a dummy on that ring's net. A cell may hold several rings, so a PMOS in its own n-well can have a ring on its source.

## The PCell bridge

`troic layout amp` collects every device variant that its generators need and makes them in one KLayout run. The bridge script `src/troic/layout/pcell_bridge.py` runs in `klayout -zz -r` with `KLAYOUT_PATH` set to the kit's klayout folder and the technology sg13g2, and writes `build/pcells/bb_buffer_pcells.gds`. gdstk reads that file and places the cells. The bridge stops with an error that names the variant when a device or parameter name is unknown, when a value cannot be read, or when a PCell draws no active area or no contacts.
