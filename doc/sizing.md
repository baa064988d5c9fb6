# Sizing of bb_buffer

`troic size` turns a specification file into the device table, the schematic netlists and a sizing report of bb_buffer. It sizes every device by its inversion coefficient IC from the fitted tables of tt, 27 °C, and it then predicts the operating point at the 15 corner-temperatures of the specification from the tables of each corner and temperature. The op bench of the sign-off run measures the same circuit in ngspice. The troic architecture, sections Flow and bb_buffer, describe the design behind both.

## Running the sizing

You size bb_buffer with one command.

```
troic size amp specs/bb_buffer.toml
```

`make size` runs the same command, after `make fit` when the fit is missing or older than its sources. It runs again whenever the specification file or a source file of the sizing changes.

| Option | Description |
|---|---|
| `amp` | the circuit, bb_buffer, the only one so far |
| `SPEC` | the specification file |
| `--build` | build folder, `build` by default |
| `--jobs` | the corner-temperatures predicted at once, each in a process of its own, 1 or more, by default as many as the usable cores |

troic reads the specification file and the lookup tables of both devices at the five corners and three temperatures under `build/lut`. It fits a table that is missing, as `troic fit` would, so a first run in a fresh clone takes the time of the fit. It also characterizes the kit's rppd at every resistor corner and temperature in ngspice and keeps the result in `build/size/rppd_0.5u.json`, with the decks in `build/size/runs`.

| File | Contents |
|---|---|
| `build/size/bb_buffer.json` | the device table, the specification, the design values and every predicted point at 1.2 V and 1.0 V |
| `build/size/bb_buffer.md` | the sizing report, with the tables that this page quotes |
| `build/cells/bb_buffer.spice` | the top level, one instance of each leaf cell |
| `build/cells/{cell}.spice` | each leaf cell of doc/layout.md as kit devices, an rppd as its segments and a cap_cmim as its units |

The command prints one line per stage and ends with the worst predicted total and the smallest headroom margin, then the lowest predicted DC gain, GBW and phase margin of the follower's loop with the number of points that fall short of a design target. The netlists under `cells/` are the committed copies. When the design changes, you copy `build/cells/*.spice` to `cells/` and commit them, because signoff's rebuilt check fails while the two differ.

### Refusals

troic refuses a design when a headroom margin at 1.2 V is negative at any of the 15 points, or when the predicted total supply current at any point exceeds 14 uA. The limit keeps 1 uA of the specification's 15 uA for the error of the prediction. It then prints `troic: error:` with the offending point and figure, exits with status 1 and writes no file. The files of a run are written beside their places first and moved only when every one of them is made, so a failed run also leaves the previous outputs as they were.

These refusals come from `troic size amp` at commit 8313481 on a copy of `specs/bb_buffer.toml` with one key changed.

| Key changed | What you get |
|---|---|
| `[output] quiescent = 5e-6` | `the predicted total current of 14.34 uA at ff, 85 °C exceeds 14 uA` |
| `[summing] mirror_ic = 2.0` | `negative headroom at tt, 85 °C: D5: MN3 VGS over MN3 and MN5 is -84 mV` |

At the stretch supply of 1.0 V troic prints the margins and refuses nothing.

### Errors

troic prints each error as `troic: error: ...` and exits with status 1. A faulty specification file stops the command before it writes anything.

| Cause | What you get |
|---|---|
| The specification file does not exist | `the specification file ... does not exist` |
| A file that is not valid TOML | `the specification file ... cannot be read:` with the parser's message and line |
| A missing section or key | `... lacks the section [resistors]`, or `... lacks zero_ratio in [compensation]` |
| An unknown section or key | `... holds unknown sections ...`, or `... holds unknown keys gain in [load]` |
| A value that is not a positive number | `[input] tail = -1e-06 is not a positive number` |
| A fractional `core_ratio` or `nmos_replica_series` | `... must be a whole number` |
| A device the fit does not know, such as nokit | `[devices] nmos = 'nokit' is no NMOS device the fit knows (sg13_lv_nmos, sg13_lv_pmos)` |
| A table that cannot be fitted, such as with the kit missing under `PDK_ROOT` | the error of the fit, naming the missing kit file |
| A length, IC or finger width outside the fit | `L = 12 um is outside the range 0.13 um to 10 um`, and likewise for IC and finger width |
| A branch current that is no whole number of the unit | `... is no whole number of the ... A unit` |
| A corner with no operating point in the fitted model | `no operating point at` the corner, temperature and supply, with the reason |
| A predicted loop with positive feedback or a gain under 1 at DC, or one that does not reach 1 below 1 GHz | `no operating point at` the point, with `the loop gain at DC is ..., not a negative feedback above unity` or `the loop gain does not cross unity between 1 and 1e+09 Hz` |
| No width of the class-AB control that gives the quiescent current | `no width of the class-AB control gives ... A of output current at tt, 27 °C` |

## Specification file

`specs/bb_buffer.toml` holds the design inputs, with currents at tt, 27 °C and lengths and widths in metres. The limits of the specification live in the locked sign-off file and are not repeated. Every key must be present with a positive number, and troic refuses unknown keys.

| Section | Keys | What they set |
|---|---|---|
| top level | `name` | the block's name, a plain identifier, used for every output file |
| `[devices]` | `nmos`, `pmos` | the kit devices, which must be sg13_lv_nmos and sg13_lv_pmos |
| `[supply]` | `vdd`, `stretch` | the supply that the refusals judge, and the stretch supply that is printed only |
| `[load]` | `resistance`, `capacitance` | the load, of which the output pole takes the capacitance |
| `[bias]` | `current`, `core_ic`, `core_ratio`, `core_length`, `cascode_ic`, `cascode_length`, `unit_ic`, `unit_length`, `startup_leak`, `startup_length` | the unit current IB, the constant-gm core and its cascodes, the PMOS unit that copies IB to every branch, and the start-up pull-up |
| `[input]` | `tail`, `nmos_length`, `nmos_area`, `pmos_length`, `pmos_area`, `switch_ratio`, `tail_mirror_ic`, `tail_mirror_length` | the tail current, the gate area of each pair device, the width of the switch over a pair device and the NMOS tail mirror |
| `[summing]` | `top_current`, `top_cascode_ic`, `top_cascode_length`, `mirror_ic`, `mirror_area`, `bottom_cascode_ic`, `bottom_cascode_length` | the top sources, the PMOS and NMOS cascodes and the bottom mirror |
| `[output]` | `quiescent`, `peak_ratio`, `pmos_ic`, `pmos_length`, `nmos_ic`, `nmos_length`, `nmos_replica_series`, `control_ic`, `control_length`, `stack_current` | the output quiescent current, the ratio of peak to quiescent current, the output devices, the class-AB control and the current of the class-AB stacks, which must equal IB |
| `[compensation]` | `capacitance`, `zero_ratio`, `units` | CC of each side, RZ over RB, and the equal square units that draw each CC |
| `[references]` | `cascode_n_ratio`, `cascode_p_ratio`, `switch_ratio` | RCN, RCP and RSW over RB |
| `[resistors]` | `width`, `segment` | the width of every rppd resistor, and the segment length near which troic takes the number of its segments |
| `[targets]` | `dc_gain`, `gbw`, `phase_margin` | the design targets of the predicted loop in dB, Hz and degrees, which the report marks and which refuse nothing (section Predicted loop) |

## Circuit

bb_buffer is a two-stage amplifier with a rail-to-rail input and a class-AB output, as the troic architecture, section Topology, draws it. Node names are those of the netlist.

| Group | Devices | Nodes | Operation |
|---|---|---|---|
| Core | MB1, MB2 with RB in its source, cascodes MB1C and MB2C, PMOS mirror MB3 and MB4 | VBP, N1, X1, X2, NS | MB1 (one unit) and MB2 (four units) force VGS(MB1) = VGS(MB2) + IB·RB, which sets IB. MB3 is the diode whose gate VBP drives every PMOS unit copy |
| Start-up | MS1, MS2, MS3 | SU | MS2, a series stack of PMOS with gates at VSS, pulls SU up. MS1 then pulls VBP down until the core runs and MS3, a copy of MB1, pulls SU down |
| References | MBN, RCN, MNR (VCN), MPR, RCP, MSP (VCP), MPOR, MPABR, MSABP (VABP), MBABN, MNABR, MNOR (VABN), RSW, MPSWR, MSSW (VSW) | VCN, RN, VCP, RP, VABP, P1, VABN, N2, VSW, W1 | VCN is VGS of MNR, a replica of MN6, plus IB·RCN. VCP is VDD less VSG of MPR, a replica of MP6, less IB·RCP. VABP and VABN are the diode stacks of the two translinear loops. VSW is VDD less IB·RSW less VSG of MPSWR, a replica of MPSW. MNR also serves as the NMOS sink reference, and MSP, MSABP and MSSW copy it |
| Input pairs and switch | MPT, MP1, MP2 (quad input_quad_p), MPSW, MN7, MNT, MN1, MN2 (quad input_quad_n) | TP, SW, TN | MPT feeds the PMOS pair and the switch MPSW at TP. As the common mode rises past VSW, MPSW steers the tail into MN7, which MNT mirrors into the NMOS pair's tail TN |
| Summing circuit | MP3, MP4, MP5, MP6, MN3, MN4, MN5, MN6, floating source MPF and MNF | TL, TR, FL, BL, BR, D5, A, B | The NMOS pair folds into TL and TR under the top sources MP3 and MP4, and the PMOS pair into BL and BR over the bottom mirror MN3 and MN4. MN3 takes its gate D5 from the drain of its cascode MN5. MPF and MNF, between FL and D5, match the class-AB control in the mirror's input branch |
| Class-AB control | MPAB, MNAB | A, B | MPAB (gate VABP, in its own well tied to A) and MNAB (gate VABN) lie in parallel between A and B. With the VABP and VABN stacks they form the two translinear loops that set the output quiescent current |
| Output | MPOUT, MNOUT | OUT | common-source devices with their gates at A and B |
| Miller compensation | CC1 and RZ1, CC2 and RZ2 | Z1, Z2 | CC1 runs from OUT to Z1 and RZ1 from Z1 to A. CC2 and RZ2 do the same to B |

## How each group is sized

Every MOS is sized with `width_for` of the tt, 27 °C table from a target IC, a current and a length. `width_for` returns the width with its finger count, keeps every finger at 10 um or less and refuses a length, IC or finger width outside the fit. A device that copies a unit current is built as a whole number of the unit's fingers at the unit's finger width, so that a mirror matches finger for finger. A replica takes the finger width and length of its main device.

| Group | Rule |
|---|---|
| Core | MB1 and MB1C at the core and cascode IC for IB, MB2 and MB2C four copies of them. troic solves VGS(MB1) = VGS(MB2, VSB = VNS) + VNS with the fitted model, body effect included, and takes RB = VNS/IB. VNS comes out at 43.5 mV |
| PMOS units | MB3, MB4, MBN and MBABN one unit, MPT, MP3 and MP4 four units each |
| Start-up | MS2 is a stack of 0.15 um PMOS at `startup_length`. Its current at VSG = VDD lies past the fit's IC range, so troic estimates it from the square law with the fitted n, VT0 and IS and takes as many in series as give `startup_leak`. MS3 has the size of MB1. MS1 is one finger with W = L/20 |
| References | MNR at the bottom cascode IC and length, MPR at the top cascode IC and length. MN5 and MN6 are three copies of MNR, and MP5 and MP6 three copies of MPR, because the cascodes carry the top current less a quarter of the tail. RCN, RCP and RSW are their ratios times RB |
| Input | Each pair device has its gate area at its length, drawn as four fingers for the quads. MPSW has `switch_ratio` times the fingers of a PMOS pair device, and MPSWR a quarter of MPSW's fingers. MN7 and MNT are sized at the tail mirror IC for the whole tail |
| Summing | MP3 and MP4 are units. MN3 and MN4 take the mirror IC at the top current, with the length that gives `mirror_area`, held to the fit's 10 um |
| Output | MPOR, the replica of MPOUT, takes the output PMOS IC at the stack current, and MPOUT is 18 copies of it, the quiescent current over the stack current. MNOUT takes the output NMOS IC at the quiescent current and length, split into as many fingers as the quiescent current holds stack currents times `nmos_replica_series`, here 9. MNOR is a stack of `nmos_replica_series` such fingers in series, here two. MPABR and MNABR take the control IC and length |
| Class-AB control | Each control device is first sized so that its translinear loop idles the output device at the quiescent current with half of the class-AB current. troic then scales the widths of MPAB, MNAB, MPF and MNF by one factor until the prediction of the whole circuit at tt, 27 °C gives the output current of `[output] quiescent` |
| Compensation | CC1 and CC2 are `units` equal square cap_cmim units each, whose side gives the capacitance with the units' edges. RZ1 and RZ2 are `zero_ratio` times RB |

Every rppd has the segments that give its resistance at res_typ and 27 °C. The sizing report also prints the class-AB design point. From the peak ratio of 20 troic takes Θ = arccos(−1/(r − 1)) = 1.6235 rad, as the page on the class-AB conduction angle describes.

### Departures from the troic architecture

The design departs from the troic architecture, sections Topology, Headroom and Offset budget, in the values below. Where a reason names a refusal or a margin, it comes from `troic size amp` on a copy of `specs/bb_buffer.toml` with the one key changed that the row names.

| Item | Architecture | This design | Reason |
|---|---|---|---|
| MB1 | IC ≈ 0.1, RB ≈ 159 kΩ | IC 0.3 (`[bias] core_ic`), with a larger RB | A higher IC raises the gate voltage of MB1, which sets the drain of MB2 through the cascodes, and keeps MB2 out of triode at 85 °C |
| MN3, MN4 | IC ≈ 0.7 | IC 7 (`[summing] mirror_ic`), below VDSsat at equal VDS | The gate voltage of MN3 must hold both its own VDS and the VDSsat of MN5. At IC 7 it does, so MN5 and MN6 stay saturated. With `mirror_ic = 2.0` troic refuses the design, as the table of refusals shows |
| Gate area of MN3, MN4 | W·L ≈ 110 um² | 17.9 um² each | `mirror_area` asks for 110 um², but at IC 7 that needs a length past the fit's 10 um, so troic holds L at 10 um |
| VCN | VGS of a replica of MN6 plus IB·RCN, RCN ≈ 3.7·RB | the same with RCN = 3.22·RB (`[references] cascode_n_ratio`) | VCN sets the VDS of MN3 and MN4, and with it their gds in triode and the DC gain at ff and sf, −40 °C. With 3.7 troic refuses the design at D5, −11 mV at fs, 85 °C |
| NMOS sink reference | a PMOS unit into a long NMOS diode of its own | MNR, the VCN replica | The design saves the current of a separate branch |
| MNOUT | IC ≈ 5, series-stack replica at 20:1 | IC 9 (`[output] nmos_ic`), L = 3 um (`[output] nmos_length`) in 9 fingers of 0.21 um, MNOR two fingers in series (`nmos_replica_series = 2`) | At IC 9 node B, the gate of MNOUT, sits nearer D5, the gate of MN3, so that the drains of MN5 and MN6 lie closer together and the systematic offset stays within 0.3 mV. A single-finger replica would need fingers of 0.11 um, under the fit's 0.15 um, and troic refuses it |
| MPOUT | IC ≈ 2 | IC 3 (`[output] pmos_ic`) | A higher IC gives MPOUT more VSG and less gate area, which leaves more headroom at node A and puts the RZ pole at A higher |
| Output quiescent current | 4.3 uA | 4.5 uA (`[output] quiescent`) | At 4.3 uA GBW at sf, −40 °C falls to 1.14 MHz, under the target of 1.15 MHz, and the systematic offset at ff, −40 °C to −0.32 mV (section Margins of the sized design). With 5 uA troic refuses the design for a predicted total of 14.35 uA at ff, 85 °C |
| CC1, CC2 | ≈ 0.8 pF | 0.92 pF (`[compensation] capacitance`) | the phase margin target of 60° at ff, 85 °C. With 0.8 pF the prediction gives 56.2° there |
| RSW | ≈ 6·RB | 4.9·RB (`[references] switch_ratio`) | With 6·RB troic refuses the design at D5, −16 mV at ff, 85 °C |
| Cascodes | no IC given | MB1C, MB2C, MN5 and MN6 at IC 0.3, MP5 and MP6 at IC 0.5 | Low IC keeps each cascode's VDSsat near the weak-inversion 4·UT. With MN5 and MN6 at IC 0.5 the predicted GBW falls to 1.07 MHz at sf, −40 °C |

The refusals and predicted figures of this table come from `troic size amp` at commit 4f891b1, each on a copy of the specification file with the one key changed.

### Margins of the sized design

The first sized design met the specification on the schematic, but the loop bench found it short of troic's design targets at ff and sf (the troic architecture, section Margins of the sized design), and the op bench found its systematic offset over 0.3 mV at ff, −40 °C and 27 °C. The table lists the attempts that led to the present design. Each attempt is a copy of the specification file with the keys that the row names changed, sized by `troic size amp` and simulated at the 15 points by `signoff sim signoff/bb_buffer.toml op loop swing --schematic`. Each figure is the worst of the 15 points on the schematic.

| Attempt | Keys changed | Sources | Gain (dB) | GBW (MHz) | PM (°) | Iq (uA) | vos_sys (mV) |
|---|---|---|---|---|---|---|---|
| First sized design | none | commit a5bcd4e | 60.5 | 1.08 | 56.6 | 13.91 | −0.936 |
| VCN up, CC up | `cascode_n_ratio = 3.2`, `capacitance = 0.92e-12` | commit b9cb28f | 64.00 | 1.165 | 60.6 | 13.87 | −0.553 |
| Committed as 7dc8ea2 | `cascode_n_ratio = 3.22`, `capacitance = 0.92e-12` | commit b9cb28f | 64.1 | 1.170 | 60.5 | 13.87 | −0.543 |
| Cascodes at lower IC | also `bottom_cascode_ic = 0.2`, `cascode_n_ratio = 3.3` | commit b9cb28f | 65.0 | 1.216 | 57.4 | 14.23 | −0.473 |
| Longer cascodes | `cascode_n_ratio = 3.2`, `capacitance = 0.92e-12`, `bottom_cascode_length = 10e-6` | commit b9cb28f | 63.99 | 1.173 | 51.4 | 13.74 | −0.563 |
| MNOUT at IC 8 | 7dc8ea2 with `nmos_ic = 8.0`, `nmos_replica_series = 2` | commit 5c918f0 | 65.4 | 1.20 | 61.0 | 14.15 | −0.278 |
| MNOUT at IC 10 | 7dc8ea2 with `nmos_ic = 10.0`, `nmos_replica_series = 2` | commit 5c918f0 | 65.3 | 1.136 | 61.2 | 14.04 | +0.293 |
| Committed as 410ca73 | the IC 8 attempt with `quiescent = 4.1e-6` | commit 5c918f0 | 65.1 | 1.170 | 61.0 | 13.72 | −0.260 |
| 410ca73 sized again | none | commit 4f891b1 | 64.9 | 1.116 | 61.4 | 13.17 | −0.306 |
| Output at 4.3 uA | 410ca73 with `quiescent = 4.3e-6` | commit 4f891b1 | 65.3 | 1.142 | 61.4 | 13.58 | −0.323 |
| Output at 4.5 uA | 410ca73 with `quiescent = 4.5e-6` | commit 4f891b1 | 65.8 | 1.187 | 61.1 | 13.83 | −0.315 |
| MNOUT at IC 8.5 | that with `nmos_ic = 8.5` | commit 4f891b1 | 65.8 | 1.180 | 61.2 | 13.82 | −0.305 |
| Committed as 4f891b1 | that with `nmos_ic = 9.0` | commit 4f891b1 | 65.8 | 1.164 | 61.5 | 13.78 | −0.283 |

The last row is the present design, for which the sign-off run of `make` at commit 624d4dc finds 65.8 dB, 1.156 MHz, 62.7°, 13.78 uA and −0.283 mV on the hierarchical schematic.

`troic size` refused six more attempts with CC at 0.91 to 0.95 pF for a negative headroom margin. `cascode_n_ratio` at 3.24, at 3.25, at 3.3 with 10 um cascodes and at 3.4 with the cascodes at IC 0.25 each left node B short at ff, 85 °C, by up to 3 mV. `mirror_ic = 5.0` with `cascode_n_ratio = 3.2` and `mirror_ic = 4.0` with 3.0 left D5 short, by 27 mV at fs, 85 °C and 5 mV at tt, 85 °C. The window for VCN is narrow because raising it gives MN4 more VDS at −40 °C, where the gain is short, and takes the same VDS from MN6 at 85 °C, where node B has the least room.

Commit 4f891b1 also changed the prediction. Until then troic took the replica stack MNOR as one device of twice the length, which put VABN about 18 mV low. The trim of the class-AB control then left 4.65 uA in the output at tt, 27 °C where 4.1 uA was asked, and the margins of 410ca73 rested on that current. Sized again with the stack solved device by device, 410ca73 gives the current it asks for and misses the GBW target and vos_sys. The last four rows restore them.

## Predictions

`troic size` works out the operating point at each of the five corners at −40, 27 and 85 °C from that corner's own tables, with rppd at the resistor corner and cap_cmim at the capacitor corner that the specification pairs with it. It fits a missing table first.

The fit holds each device at |VDS| = 0.6 V. A device at another VDS gets its current scaled by 1 + (gds/ID)·(VDS − 0.6 V), which moves its VGS at a fixed current by (0.6 V − VDS)·gds/gm. Under 0.6 V troic also takes off the EKV reverse current, the forward current seen from the drain at VGS − VDS and VSB + VDS. The reverse current matters only where VDS is under about VDSsat, that is in triode, as for MN3 and MN4. A diode takes its own VGS as its VDS. Body effect enters through the VSB of every device whose source is off its bulk. A diode-connected series stack, such as MNOR, is solved device by device, each at its own source voltage. Taken as one device of the whole length, MNOR would come out 18 mV low against ngspice, where the stack lies within 1.2 mV (`test_the_replica_stack_of_mnout_matches_ngspice`).

| Quantity | How troic predicts it |
|---|---|
| IB | the core balance VGS(MB1) = VGS(MB2, VSB = IB·RB) + IB·RB, with the drain of MB2 set by the cascodes, solved for IB |
| VNS | IB·RB, with RB at the resistor corner and temperature of the point. The sizing report gives it beside IB, and the op bench's row ns_prediction compares v(xdut.ns) with it |
| Branch currents | each PMOS copy at its own drain voltage against MB3, each NMOS sink at its own drain voltage against MNR |
| References | VCN, VCP, VABP, VABN and VSW, each settled with the current of its sink at its own voltage |
| Tail split at mid-supply | the tail node TP where the PMOS pair and MPSW together carry MPT's current. MN7 and MNT mirror the current of MPSW into the NMOS pair, with MNT's drain at the pair's common source TN, and the PMOS pair keeps the tail less the current of MPSW |
| Summing currents | the top sources at their drain voltage, the cascode current as the top current less half the NMOS tail, and the current of MN3 and MN4 with half the PMOS pair's current added |
| Output quiescent current | the two translinear loops solved together. The class-AB current splits between MPAB and MNAB at the share where both loops give the same output current |
| Headroom | seven stacks, each with VDSsat = UT·(2·sqrt(IC + 0.25) + 3) of every device at its current and the IS of that corner |
| Small-signal figures | gm of both pairs at their share of the tail, the output pole gm_out/(2π·CL), the zero 1/(2π·CC·(RZ − 1/gm_out)), the capacitance of nodes A and B in the loop model, and the RZ poles 1/(2π·RZ·C) with that capacitance |
| Loop of the follower | DC gain, GBW and phase margin from the nodal model of section Predicted loop |

The total supply current adds the core's two branches, the start-up leak, the five reference branches, the tail, the two top sources and the output.

## Results at tt, 27 °C

These figures come from the sizing report that `troic size amp specs/bb_buffer.toml` wrote at commit 46e997a, `build/size/bb_buffer.md`.

### Devices

ID is the design current at tt, 27 °C. MS2 lies past the fit's IC range, so its IC is the square-law estimate and the report gives no gm/ID for it.

| Device | Type | W (um) | L (um) | Fingers | Series | ID (uA) | IC | gm/ID (1/V) |
|---|---|---|---|---|---|---|---|---|
| MB3 | PMOS | 3.300 | 5.50 | 1 | 1 | 0.250 | 2 | 15.9 |
| MB4 | PMOS | 3.300 | 5.50 | 1 | 1 | 0.250 | 2 | 15.9 |
| MB1C | NMOS | 4.200 | 4.00 | 1 | 1 | 0.250 | 0.3 | 25.8 |
| MB2C | NMOS | 16.800 | 4.00 | 4 | 1 | 0.250 | 0.0749 | 29.9 |
| MB1 | NMOS | 4.200 | 4.00 | 1 | 1 | 0.250 | 0.3 | 25.8 |
| MB2 | NMOS | 16.800 | 4.00 | 4 | 1 | 0.250 | 0.0749 | 29.9 |
| MS2 | PMOS | 0.150 | 10.00 | 1 | 16 | 0.049 | 196 | n/a |
| MS3 | NMOS | 4.200 | 4.00 | 1 | 1 | 0.049 | 0.0588 | 30.3 |
| MS1 | NMOS | 0.500 | 10.00 | 1 | 1 | 0.000 | 2.58e-05 | 31.8 |
| MBN | PMOS | 3.300 | 5.50 | 1 | 1 | 0.250 | 2 | 15.9 |
| MNR | NMOS | 8.230 | 8.00 | 1 | 1 | 0.250 | 0.3 | 25.9 |
| MPR | PMOS | 4.820 | 2.00 | 1 | 1 | 0.250 | 0.5 | 23.4 |
| MSP | NMOS | 8.230 | 8.00 | 1 | 1 | 0.250 | 0.3 | 25.9 |
| MPOR | PMOS | 0.310 | 1.00 | 1 | 1 | 0.250 | 3.02 | 13.5 |
| MPABR | PMOS | 1.080 | 1.00 | 1 | 1 | 0.250 | 1 | 19.6 |
| MSABP | NMOS | 8.230 | 8.00 | 1 | 1 | 0.250 | 0.3 | 25.9 |
| MBABN | PMOS | 3.300 | 5.50 | 1 | 1 | 0.250 | 2 | 15.9 |
| MNABR | NMOS | 0.340 | 1.00 | 1 | 1 | 0.250 | 1.01 | 19.7 |
| MNOR | NMOS | 0.210 | 3.00 | 1 | 2 | 0.250 | 9.84 | 8.9 |
| MPSWR | PMOS | 12.500 | 1.00 | 2 | 1 | 0.250 | 0.0962 | 29.5 |
| MSSW | NMOS | 8.230 | 8.00 | 1 | 1 | 0.250 | 0.3 | 25.9 |
| MPT | PMOS | 13.200 | 5.50 | 4 | 1 | 1.000 | 2 | 15.9 |
| MP1 | PMOS | 25.000 | 1.00 | 4 | 1 | 0.250 | 0.0481 | 30.7 |
| MP2 | PMOS | 25.000 | 1.00 | 4 | 1 | 0.250 | 0.0481 | 30.7 |
| MN1 | NMOS | 12.500 | 2.00 | 4 | 1 | 0.250 | 0.0514 | 30.5 |
| MN2 | NMOS | 12.500 | 2.00 | 4 | 1 | 0.250 | 0.0514 | 30.5 |
| MPSW | PMOS | 50.000 | 1.00 | 8 | 1 | 0.500 | 0.0481 | 30.7 |
| MN7 | NMOS | 5.030 | 4.00 | 1 | 1 | 0.500 | 0.5 | 23.5 |
| MNT | NMOS | 5.030 | 4.00 | 1 | 1 | 0.500 | 0.5 | 23.5 |
| MP3 | PMOS | 13.200 | 5.50 | 4 | 1 | 1.000 | 2 | 15.9 |
| MP4 | PMOS | 13.200 | 5.50 | 4 | 1 | 1.000 | 2 | 15.9 |
| MP5 | PMOS | 14.460 | 2.00 | 3 | 1 | 0.750 | 0.5 | 23.4 |
| MP6 | PMOS | 14.460 | 2.00 | 3 | 1 | 0.750 | 0.5 | 23.4 |
| MN3 | NMOS | 1.790 | 10.00 | 1 | 1 | 1.000 | 6.98 | 10.0 |
| MN4 | NMOS | 1.790 | 10.00 | 1 | 1 | 1.000 | 6.98 | 10.0 |
| MN5 | NMOS | 24.690 | 8.00 | 3 | 1 | 0.750 | 0.3 | 25.9 |
| MN6 | NMOS | 24.690 | 8.00 | 3 | 1 | 0.750 | 0.3 | 25.9 |
| MPAB | PMOS | 1.040 | 1.00 | 1 | 1 | 0.375 | 1 | 19.6 |
| MNAB | NMOS | 0.430 | 1.00 | 1 | 1 | 0.375 | 0.727 | 21.4 |
| MPF | PMOS | 1.040 | 1.00 | 1 | 1 | 0.375 | 1 | 19.6 |
| MNF | NMOS | 0.430 | 1.00 | 1 | 1 | 0.375 | 0.727 | 21.4 |
| MPOUT | PMOS | 5.580 | 1.00 | 18 | 1 | 4.500 | 3.02 | 13.5 |
| MNOUT | NMOS | 1.890 | 3.00 | 9 | 1 | 4.500 | 9.84 | 8.8 |

The widths of MPAB, MNAB, MPF and MNF carry the trim factor of 0.621.

### Resistors and capacitors

Every resistor is rppd of 0.5 um width, drawn as equal segments in series. Each segment has its two heads, so troic solves one segment's length for the resistance of all of them.

| Device | Value | Drawn as |
|---|---|---|
| RB | 174.0 kΩ | 14 segments of 24.2 um |
| RCN | 560.3 kΩ | 44 segments of 24.8 um |
| RCP | 609.0 kΩ | 48 segments of 24.71 um |
| RSW | 852.6 kΩ | 67 segments of 24.785 um |
| RZ1, RZ2 | 191.4 kΩ | 15 segments of 24.85 um |
| CC1, CC2 | 0.920 pF | 4 square units of 12.33 um |

### Headroom

The margin of each stack is its room less the VDSsat of every device in it. The margins at nodes A, B and D5 are smallest at ff or fs, 85 °C, and those of the class-AB control, its stacks and MPT at ss.

| Check | tt, 27 °C (mV) | Smallest of the 15 points (mV) | Where |
|---|---|---|---|
| A, VSG of MPOUT over MP4 and MP6 | +184 | +72 | ff, 85 °C |
| B, VGS of MNOUT over MN4 and MN6 | +161 | +71 | ff, 85 °C |
| D5, VGS of MN3 over MN3 and MN5 | +131 | +16 | fs, 85 °C |
| A − B across the class-AB control | +188 | +37 | ss, 85 °C |
| VDD − VABN over MBABN | +289 | +155 | ss, 85 °C |
| VABP over MSABP | +220 | +136 | ss, 27 °C |
| VDD − TP over MPT | +125 | +89 | ss, −40 °C |

The checks of B and D5 take MN3 and MN4 at their predicted VDS, which lies under their VDSsat by design. At tt, 27 °C the device table's predictions put that VDS at 134 mV, while VDSsat of a device at IC 7 is about 0.22 V.

At 1.0 V the report prints 20 negative margins. A − B is negative at all three ss points, at tt, sf and fs, 27 °C and 85 °C, down to −153 mV at ss, 85 °C. VABP is negative at all three ss points and all three fs points, VDD − VABN at all three ss points, and D5 at ff and fs, 85 °C. By this rule the 1.0 V stretch rows would stay unmet until bb_buffer_1v0 is sized for that supply. The op, loop and swing benches nonetheless meet them on the schematic at all 15 points.

### Class-AB output and small-signal figures

| Figure | tt, 27 °C | Range over the 15 points |
|---|---|---|
| Predicted output quiescent current | 4.521 uA | |
| IDmax at a peak of 20 times the quiescent current | 90.0 uA | |
| gm of the input stage | 16.2 uS | |
| Output pole | 1.61 MHz | |
| Zero of RZ and CC | 0.953 MHz | |
| Zero over output pole | 0.594 | 0.504 (ss, 85 °C) to 0.744 (ff, −40 °C) |

GBW, phase margin and the RZ poles come from the nodal model of section Predicted loop.

The sizing report also gives the common mode at which the switch splits the tail equally at each point. It runs from 0.519 V at fs, 85 °C to 0.648 V at ff, −40 °C. troic's op check measures the same point as `cm_switch_v` (the guide Benches of bb_buffer, section The op check), within 6 mV of the prediction at every point.

## Predicted against simulated

The predicted figures come from `build/size/bb_buffer.json`, which `troic size amp specs/bb_buffer.toml` wrote at commit 46e997a. The simulated figures are `iq_ua` and `ib_na` of the op bench in the sign-off run of `make` at commit 624d4dc, whose last step is `signoff run signoff/bb_buffer.toml`, on the hierarchical schematic at 1.2 V, from `build/signoff/bb_buffer/spec/op/<corner>_temp_<t>/run.log`. Both commits write the same netlists. The error is the simulated value over the predicted one, less 1. The op bench no longer reads `ib_na`. Its row ns_prediction judges the voltage across RB against the predicted VNS, IB·RB, and troic's op check reads IB.

| Corner | Temp (°C) | Iq predicted (uA) | Iq simulated (uA) | Error | IB predicted (nA) | IB simulated (nA) | Error |
|---|---|---|---|---|---|---|---|
| tt | −40 | 7.04 | 7.09 | +0.8% | 197.1 | 199.7 | +1.3% |
| tt | 27 | 9.49 | 9.61 | +1.2% | 253.2 | 256.6 | +1.3% |
| tt | 85 | 11.99 | 11.98 | −0.1% | 305.6 | 309.2 | +1.2% |
| ss | −40 | 6.63 | 6.45 | −2.7% | 177.5 | 178.5 | +0.5% |
| ss | 27 | 8.78 | 8.60 | −2.0% | 228.0 | 229.7 | +0.7% |
| ss | 85 | 10.79 | 10.57 | −2.1% | 274.0 | 276.1 | +0.8% |
| ff | −40 | 7.69 | 7.91 | +2.8% | 220.8 | 225.3 | +2.0% |
| ff | 27 | 10.33 | 10.65 | +3.2% | 284.2 | 289.5 | +1.9% |
| ff | 85 | 13.60 | 13.78 | +1.3% | 346.1 | 352.2 | +1.7% |
| sf | −40 | 6.22 | 6.25 | +0.5% | 177.5 | 179.9 | +1.4% |
| sf | 27 | 8.30 | 8.42 | +1.5% | 227.9 | 231.1 | +1.4% |
| sf | 85 | 10.44 | 10.52 | +0.8% | 274.1 | 277.8 | +1.3% |
| fs | −40 | 8.17 | 8.23 | +0.7% | 221.0 | 223.8 | +1.3% |
| fs | 27 | 10.97 | 11.01 | +0.4% | 284.5 | 288.0 | +1.2% |
| fs | 85 | 13.83 | 13.68 | −1.1% | 344.8 | 348.4 | +1.0% |

The prediction puts the worst total at fs, 85 °C and the simulation at ff, 85 °C. The prediction falls short by 0.33 uA at most, at ff, 27 °C, which the margin of the refusal limit covers.

## Predicted loop

`troic size` predicts the loop gain of the unity-gain follower at each of the 15 points, the figure that the loop bench measures with its probe between OUT and INN. The sizing report gives the DC gain, GBW and phase margin of each point with its total current in its section Predicted loop, and marks each point that falls short of a design target.

### The model

troic builds a nodal admittance model of the follower from the device table and the predicted operating point, and solves it over frequency with numpy, with the loop broken at the gate of INN. The model holds every device but those of the core and the start-up, so the output pole, the Miller capacitors with their nulling resistors, the RZ poles at nodes A and B and the mirror pole at D5 all come from it, and no pole or zero is placed by hand.

| Element | In the model |
|---|---|
| MOS conductances | gm, gmb and gds are derivatives of the fitted drain current at the device's predicted current, VSB and VDS. MN3 and MN4, which run below VDSsat, get the gds of triode in this way |
| MOS capacitances | the derivatives of the four terminal charges of the EKV charge model in each terminal voltage, with the channel charge split between drain and source after Ward and Dutton. The gate capacitance per area is that of the kit's devices in strong inversion, 12.5 fF/um² for NMOS and 12.1 fF/um² for PMOS, and the body factor is 1 + gmb/gm |
| Overlap and junctions | 0.45 fF/um (NMOS) and 0.40 fF/um (PMOS) of overlap at source and at drain, and 0.20 fF/um of junction at each, as ngspice gives them for devices of several fingers |
| rppd | the resistance of its corner and temperature, as a ladder of three sections. Each segment carries at each end 90 aF/um² of half its area and 25 aF/um of its perimeter to the substrate, as the kit's model draws it, and the ladder spreads the segments' capacitance evenly over the ends of its sections. Each end of a section of RZ1 or RZ2 carries 6.2 fF |
| cap_cmim | the capacitance of its corner |
| Load | the resistance and capacitance of `[load]` to mid-supply |
| AC grounds | VDD, VSS, INP, the load's mid-supply and VBP |

The DC gain is the loop gain at 0 Hz. GBW is the first frequency at which the loop gain falls to 1 in a sweep from 1 Hz to 1 GHz at 40 points a decade, and the phase margin is 180° plus the phase there, followed from DC. A point whose loop has positive feedback, a gain under 1 at DC or no unity crossing below 1 GHz stops the command with an error.

Two choices of the model come from ngspice runs of the loop bench at ff, 85 °C on the design of commit b9cb28f. The references stay in the model, because a copy of the schematic with 1 uF from VCN to VSS took the phase margin from 56.6° to 48.5°, and one with 1 uF from VSW to 47.4°. The same capacitor on VBP moved it by 0.13°, so VBP is an AC ground. The capacitances form a full charge matrix rather than one capacitor between each pair of terminals. In a check outside the test suite that gave the model ngspice's own operating-point values of every device, the phase margin came out at 61.2° with one capacitor between each pair of terminals and at 56.9° with the charge matrix, against the bench's 56.6°. The difference is the charge that the large cascodes MN5 and MN6 carry between source and drain.

### Design targets

The section `[targets]` of the specification file holds troic's design targets of the loop on the schematic. The troic architecture, section Margins of the sized design, sets them above the specification's limits so that the layout's parasitics leave room.

| Key | Figure | Target |
|---|---|---|
| `dc_gain` | DC gain | at least 64 dB |
| `gbw` | GBW | at least 1.15 MHz, given in Hz |
| `phase_margin` | phase margin | at least 60° |

The report's column Short of names each target that a point misses, and a figure that is no number misses too. The column also names a total current above the limit of the refusal, so that the table holds all four targets of the architecture. A target only marks a point and never refuses the design. troic reads the section like every other one and refuses a file that lacks a key, holds an unknown one or gives a value that is not a positive number.

### Sensitivity to capacitance on A and B

The report gives, at ff, 85 °C, the change of the predicted phase margin for capacitance added from node A, from node B or from both to VSS, from 30 fF on each node. The layout rule of the troic architecture, section Layout, limits the extracted capacitance on A and B beyond the device gates, and these figures turn that capacitance into phase margin. The predicted figures come from the sizing report at commit 46e997a. The bench's figure is the one that the test `test_the_predicted_loop_and_its_sensitivity_match_the_loop_bench_at_ff_85` printed when it ran on commit 46e997a. It runs the loop bench at ff, 85 °C with and without 30 fF from A and from B to VSS.

| Capacitance added on | Predicted (° per fF) | Loop bench (° per fF) |
|---|---|---|
| A | −0.0498 | not run |
| B | −0.0320 | not run |
| A and B, each | −0.0811 | −0.0820 |

The model puts 59.3 fF on node A and 67.5 fF on node B at tt, 27 °C, where RZ1 and RZ2 each add only the end of their ladder. That gives RZ poles of 14.0 MHz at A and 12.3 MHz at B. The lowest, 12.5 MHz at A and 11.1 MHz at B, lie at ss, 85 °C.

### Predicted against the loop bench

The table compares the prediction with the loop bench at the 15 points at 1.2 V, on the hierarchical schematic. `troic size amp specs/bb_buffer.toml` wrote the predictions to `build/size/bb_buffer.json` at commit 46e997a. The sign-off run of `make` at commit 624d4dc, on the same netlists, left the bench's figures in `build/signoff/bb_buffer/spec/loop/<corner>_temp_<t>/run.log`. The errors of gain and phase margin are the predicted less the simulated figure, and that of GBW is the predicted over the simulated one, less 1.

| Corner | Temp (°C) | Gain predicted (dB) | Gain simulated (dB) | Error (dB) | GBW predicted (MHz) | GBW simulated (MHz) | Error | PM predicted (°) | PM simulated (°) | Error (°) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 70.9 | 70.9 | −0.0 | 1.25 | 1.32 | −5% | 74.3 | 73.7 | +0.6 |
| tt | 27 | 73.3 | 73.4 | −0.1 | 1.34 | 1.45 | −7% | 71.4 | 72.2 | −0.8 |
| tt | 85 | 74.9 | 73.9 | +1.0 | 1.49 | 1.55 | −4% | 71.6 | 72.0 | −0.4 |
| ss | −40 | 77.3 | 77.9 | −0.7 | 1.30 | 1.30 | +0% | 82.2 | 82.8 | −0.6 |
| ss | 27 | 78.0 | 78.2 | −0.2 | 1.38 | 1.39 | −1% | 80.7 | 81.6 | −1.0 |
| ss | 85 | 77.5 | 76.9 | +0.6 | 1.39 | 1.40 | −1% | 79.1 | 80.1 | −0.9 |
| ff | −40 | 67.0 | 65.8 | +1.2 | 1.28 | 1.35 | −5% | 68.8 | 68.1 | +0.7 |
| ff | 27 | 68.4 | 67.9 | +0.5 | 1.40 | 1.52 | −7% | 65.8 | 65.3 | +0.5 |
| ff | 85 | 71.3 | 70.8 | +0.5 | 1.66 | 1.70 | −2% | 63.7 | 62.7 | +1.0 |
| sf | −40 | 66.9 | 66.4 | +0.6 | 1.10 | 1.16 | −5% | 72.2 | 71.9 | +0.3 |
| sf | 27 | 68.5 | 68.2 | +0.3 | 1.19 | 1.26 | −5% | 69.2 | 68.8 | +0.4 |
| sf | 85 | 69.9 | 69.1 | +0.8 | 1.21 | 1.32 | −9% | 66.1 | 67.5 | −1.5 |
| fs | −40 | 76.5 | 77.1 | −0.6 | 1.49 | 1.27 | +18% | 76.4 | 74.9 | +1.4 |
| fs | 27 | 78.3 | 78.4 | −0.1 | 1.60 | 1.70 | −6% | 75.5 | 75.9 | −0.4 |
| fs | 85 | 79.2 | 78.0 | +1.2 | 1.69 | 1.72 | −2% | 75.2 | 75.0 | +0.1 |

The aim is a prediction within 3 dB of gain, 15% of GBW and 5° of phase margin. The DC gain lies within 1.2 dB and the phase margin within 1.5° at every point. GBW lies within 9% at 14 points and 18% over the bench at fs, −40 °C. It comes out low at most points, so the report marks sf, −40 °C short of the GBW target with 1.10 MHz, where the bench gives 1.16 MHz.

The model itself is not what limits the prediction. Given ngspice's own small signal of every device, it comes within 0.16 dB, 0.6% and 0.03° of the bench at ff, 85 °C, as the test `test_the_loop_model_with_the_small_signal_of_ngspice_matches_the_loop_bench` printed when it ran on commit 46e997a. The error is that of the predicted operating point. At commit 6207fe0 the gain lay up to 3.4 dB and GBW up to 22% off, mostly because the output quiescent current was predicted 7 to 16% under ngspice. Solving the replica stack MNOR device by device, at commit 4f891b1, removed that error.

The outlier at fs, −40 °C comes from the floating source MPF and MNF. In the op bench's operating points on the netlists of commit 624d4dc, run again in ngspice with the currents of MPF and MNF printed, MPF carries 2.0 nA at most at tt, 27 °C, ss, −40 °C and both fs points shown here, and MNF carries the whole branch. At fs, 27 °C MNF runs in triode with 59 mV across it, and at fs, −40 °C it is saturated with 210 mV. The signal of the NMOS pair's INN side reaches D5 only through a conducting MPF or through MNF in triode, so at fs, −40 °C it stays at FL, and the bench's GBW drops to 1.27 MHz against 1.70 MHz at fs, 27 °C. The prediction keeps MPF conducting there. The floating source therefore does not copy the class-AB control at most points, which the design has yet to mend.

### Input stage over the common mode

`troic size` also predicts the input stage at every common mode from 0 to VDD in 25 mV steps, the steps of the cmgm bench, at each of the 15 points at 1.2 V. The sizing report prints it in its section Input stage over the common mode, and `build/size/bb_buffer.json` holds it under `common` for each point.

| Quantity | How troic predicts it |
|---|---|
| Split of the tail | as at mid-supply, at each common mode. The common modes at which MPSW carries 10%, 50% and 90% of MPT's current are `cm_start_v`, `cm_switch_v` and `cm_end_v`, the ends and the middle of the hand-over |
| gm of each pair | at its share of the tail and at its own drain voltage. Near VDD the NMOS pair's drains at TL leave it in triode, so its source is solved again at that drain voltage |
| Division at the folding nodes | the PMOS pair's signal reaches B through MN6, which takes gms/(gms + gds(MN4) + gds(MP1)) of it at BR. The NMOS pair's signal reaches A through MP6, which takes gms/(gms + gds(MP4) + gds(MN1)) at TR. The half that reaches the diode side returns through the mirror, whose input side gains by the inverse of the same division, so each pair's whole signal meets its division once |
| Gm | the sum over both pairs of gm times the division, the figure that sets GBW |
| Deviation | 100·(max − min)/(max + min) of Gm over the common mode, the figure of the row gm_flatness |

MN3 and MN4 run in triode by design, so gds(MN4) is large and the PMOS pair loses the most. At 0.3 V, where the PMOS pair works alone at tt, 27 °C, an ngspice operating point of the cmgm circuit on the committed schematic at commit 2317cc3 gives gds(MN4) = 7.69 uS and gm + gmb + gds of MN6 = 28.0 uS, a division of 0.784, against 0.771 from troic. That operating point is not a committed test.

The test `test_the_bench_gm_agrees_with_the_prediction_where_each_pair_works_alone` holds the cmgm bench's Gm at tt, 27 °C within 15% of the prediction. The table gives what it printed when it ran at commit 2317cc3. The bench's Gm is its open-loop gain at 100 kHz times 2π·100 kHz·(CC1 + CC2), with CC1 + CC2 = 1.84 pF at cap_typ.

| Common mode | Pair | Bench Gm (uS) | Predicted Gm (uS) | Error | Pairs' gm, predicted (uS) |
|---|---|---|---|---|---|
| 0.3 V | PMOS alone | 10.34 | 11.84 | +14.6% | 15.36 |
| 0.9 V | NMOS alone | 14.96 | 14.59 | −2.5% | 15.09 |

The PMOS side lies close to the tolerance. The prediction leaves out the output stage, as the troic architecture (section Verification) defines it. The loop model of section The model at tt, 27 °C, driven by a current into node A or into node B at mid-supply, gives 0.90 of the ideal integrator at 100 kHz, because the output stage's gain there is only about 15. That figure comes from a script run by hand on the model at commit 2317cc3, not from a committed test. The NMOS side does not show this loss, and the cause of the difference between the two sides was not found.

#### The gm_flatness row

The stretch row gm_flatness allows ±15% of Gm over the common mode. In the sign-off run of `make` at commit 95159c7 it is missed at all 15 points, with 19.1% at best, at ss, 85 °C, and 73.5% at worst, at ff, 85 °C. `troic size` at the same commit predicts 11.4 to 15.5% where only the PMOS side sets the least Gm, and 20 to 79% where its model puts the NMOS pair in triode at 1.2 V, at every 85 °C point and at ff and fs, 27 °C. The bench finds that fall only at tt, ff, sf and fs, 85 °C, so the model's NMOS pair leaves saturation too early. Two causes set it.

| Cause | Where | What it costs |
|---|---|---|
| MN3 and MN4 in triode | the PMOS pair's signal at BR, at every point | MN6 takes only about 0.78 of the signal, so Gm where the PMOS pair works alone lies about a fifth under Gm where the NMOS pair does |
| The NMOS pair in triode near VDD | common modes above about 1.1 V at 85 °C, most at ff | its drains at TL sit about 0.2 V under VDD, so its gm falls and its gds loads TR, and Gm at 1.2 V falls to 2.5 uS at ff, 85 °C |

These changes would mend it. None has been tried.

- Give the PMOS pair more of the tail than the NMOS pair by the inverse of the division at BR, for example with MNT copying MN7 at about 0.78, so that both sides give the same Gm. The hand-over then keeps Gm flat, but the NMOS side gives up a fifth of its Gm, and GBW at sf, −40 °C has little room for that.
- Lower the gds of MN4 at BR by running MN3 and MN4 nearer saturation. The troic architecture (section Offset budget) shows that node B's headroom caps their VDS, so this costs gain or headroom at ff, 85 °C.
- Give the NMOS pair room near VDD by a lower TL, that is a lower VCP or a smaller VSG of MP5 and MP6. The room of MP3 and MP4 at ff, 85 °C limits this.

## The op bench

The op bench, `benches/op.sp`, holds bb_buffer as a unity-gain follower with the input at mid-supply and the load of the corner to mid-supply, and runs one operating point. It reads only nets and supply currents, so that it runs on the extracted netlist too. Its post script, `benches/op_post.py`, reads the voltage across RB, finds the VNS that `troic size` predicts for that corner, temperature and supply in `build/size/bb_buffer.json` and prints `ns_error_pct`. So you run `troic size` before the sign-off run. The guide Benches of bb_buffer, section op, lists the figures.

`signoff/bb_buffer.toml` judges four rows on these figures at every corner and temperature. iq_total is a row of the locked specification. The other three are the project's own rows.

| Row | Figure | Limit | Result on the extracted netlist |
|---|---|---|---|
| iq_total | `op.iq_ua` | at most 15 uA | met at all 15 points, at most 13.83 uA |
| ns_prediction | `op.ns_error_pct` | within ±20% | met at all 15 points, +0.78% to +1.78% |
| vos_sys | `op.vos_sys_mv` | within ±0.3 mV | met at all 15 points, at worst −0.27 mV |
| iq_target | `op.iq_ua` | at most 14 uA | met at all 15 points |

ns_prediction exists because a core stuck at zero current still meets iq_total. The saturation of the summing and output stacks, the core current and the hand-over of the tail between the pairs need device figures, so troic's op check reads them on the schematic in `make` (the guide Benches of bb_buffer, section The op check). It leaves out MN3 and MN4, which run below VDSsat by design, and judges the cascodes MN5 and MN6 that must stay saturated. The results come from the sign-off run at commit 40270ad, which simulates the extracted netlist of the layout.

### Offset over the hand-over

The offset at the start of the hand-over, `vos_start_mv` of the op check, reaches −0.93 mV at ff, 85 °C and +0.06 mV at ss, −40 °C. At the end of the hand-over, `vos_end_mv` lies between +0.05 and +0.19 mV, so the offset of this follower still moves with the tail split. The split moves with VDD, because VSW is referred to VDD. No row judges either figure. The troic architecture, section Offset budget, shows how such a split-dependent offset sets psrr_vdd. The psrr bench measures the rejection at both ends of the hand-over, as Benches of bb_buffer, section psrr, describes.

The op bench also runs at 1.0 V for the stretch row low_supply_iq, which is met at all 15 points with 13.63 uA at most, at ff, 85 °C. Those runs lie in the folders whose names end in `_vdd_1.0`.
