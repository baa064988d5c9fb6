# Benches of bb_buffer

The benches are ngspice decks under `benches/`. signoff runs each of them at the five corners of the specification and at −40, 27 and 85 °C, with the load of 100 kΩ and 10 pF to mid-supply, and judges the figures that they print against the rows of `signoff/bb_buffer.limits.toml` and `signoff/bb_buffer.toml`. signoff runs them on the netlist that it extracts from the layout of bb_buffer, with the wiring's resistance and capacitance. `signoff sim` with `--schematic` runs them on the schematic netlists under `cells/` instead.

## Benches

| Bench | Circuit | Analysis | Prints | Rows |
|---|---|---|---|---|
| op | follower at mid-supply | DC operating point | `iq_ua`, `vns_mv`, `vos_sys_mv`, `vds_mn3_mn4_mv`, `cascode_drains_mv`, and `ns_error_pct` from its post script | iq_total, ns_prediction, vos_sys, iq_target |
| loop | follower at mid-supply, INP driven from an ideal voltage source, broken between OUT and INN by a loop probe | two AC runs from 1 Hz to 1 GHz | `gain_db`, `gbw_mhz`, `pm_deg` | dc_gain, gbw, phase_margin and their targets |
| swing | inverting gain of −1 about mid-supply | DC sweep of the input | `high_headroom_mv`, `low_headroom_mv` | swing_high, swing_low |
| offset | follower at mid-supply, one mismatch sample a run | DC operating point | `vos_mv` | offset |
| psrr | follower at mid-supply and at both ends of the pair hand-over | two AC runs at each common mode | `vdd_1k_db`, `vss_1k_db` and the same at each end and at the worst | psrr_vdd, psrr_vss (stretch) |
| cmrr | amplifier closed for DC only, at five common modes | two AC runs at each common mode | `cmrr_1k_db`, and `cmrr_min_db` with `cmrr_min_cm_v` from its post script | cmrr_1k, cmrr_min (no limit, recorded) |
| noise | follower at mid-supply | noise analysis from 10 Hz to 100 kHz | `en_1k_nv`, `en_100k_nv`, `vn_rms_uv`, `fc_khz` | noise_1k, noise_100k, noise_rms (no limit, recorded) |
| cmgm | OUT held at mid-supply by a gain network while INP steps from VSS to VDD | one transient of 49 common-mode steps, with a 100 kHz sine | `gm_dev_pct`, `cm_gm_least_v`, `cm_gm_greatest_v`, `gain_100k_mid` from its post script | gm_flatness (stretch) |

Every bench instantiates the block as `xdut` on the ports VDD, VSS, INP, INN and OUT, ties VSS to ground (the psrr bench feeds it from a source) and takes `{vdd}`, `{rload}` and `{cload}` from signoff. Every bench reads only nets and supply currents, so it runs unchanged on the extracted netlist, where signoff renumbers the devices and a device probe would void the whole run. The figures that need a device, such as a saturation margin, come from troic's own op check on the schematic, described in section The op check.

### op

The op bench holds INP at mid-supply with OUT fed back to INN and runs one operating point.

| Figure | Meaning |
|---|---|
| `iq_ua` | current from VDD, in uA |
| `vns_mv` | v(xdut.ns), the voltage across RB, in mV |
| `vos_sys_mv` | OUT less INP, the systematic offset, in mV |
| `vds_mn3_mn4_mv` | BL less BR, the VDS of MN3 less that of MN4, in mV |
| `cascode_drains_mv` | D5 less B, the drains of MN5 and MN6, in mV |
| `ns_error_pct` | from `benches/op_post.py`, `vns_mv` against the predicted VNS, in % |

The post script reads `vns_mv` from the run's log and finds the VNS that `troic size` predicts for the run's corner, temperature and supply in `build/size/bb_buffer.json`. It prints `ns_error_pct`, which is 100·(measured/predicted − 1). So you run `troic size` before the sign-off run. The script fails the run when the log is missing, when the log holds no `vns_mv` line or more than one, when the device table is missing or cannot be read, and when the table holds no VNS for the point.

The row ns_prediction holds `ns_error_pct` within ±20% and is the dead-core guard. A core stuck at zero current still meets iq_total, but it leaves almost no voltage across RB, so its `ns_error_pct` lies near −100%. The guard reads a net rather than the current of MB1, because the extracted netlist's devices are renumbered.

Two tests in `tests/test_benches.py` run the bench at tt, 27 °C and feed its log to the post script.

| Test | Netlist | ns_error_pct |
|---|---|---|
| `test_the_dead_core_guard_passes_the_running_core` | the schematic | +0.42% |
| `test_the_dead_core_guard_fails_a_core_without_its_start_up`, removed | a copy without XSTARTUP_STACK | +0.42%, expected to fail |
| `test_the_dead_core_guard_fails_a_core_without_its_start_up`, with a nodeset | the same copy with a `.nodeset` of the dead core | +0.42%, expected to fail |
| `test_the_dead_core_guard_fails_a_core_without_its_start_up`, with VBP held | the same copy with VBP held at VDD | −99.33% |

ngspice's operating point of the copy without the start-up stack finds the running core, even from a `.nodeset` of the dead state. A DC bench therefore cannot show that copy's core dead, and the two cases stay in the suite as expected failures. Holding VBP at VDD keeps the core's PMOS mirror off and stands for a core that stays dead. That copy draws 5.78 uA and so meets iq_total, while ns_prediction fails it. Whether a core without its start-up stays dead after a fast supply ramp is for the start-up bench, which is not built yet.

### loop

The loop bench measures the loop gain of the unity-gain follower with Tian's probe. A voltage source sits in series between OUT and INN, and a current source feeds OUT. The first AC run drives the voltage source alone, and the second drives the current source alone. With Tv = −v(OUT)/v(INN) from the first run and Ti = 1/i − 1 from the second, where i is the current that flows from OUT to INN, the loop gain is

    T = (Tv·Ti − 1) / (Tv + Ti + 2)

The control script writes this over a common denominator, because i is nearly zero at low frequency, where the INN gate draws almost no current. The bench prints the gain at 1 Hz, the frequency where |T| crosses 1 and 180° plus the phase of T there.

The bench holds INP at mid-supply, driven from an ideal voltage source. A source resistance at INP lowers the phase margin, and at ff, 85 °C a source of 10 kΩ takes it under the 55° of the specification. The bench does not show this, and no bench of the sign-off drives INP through a resistance. The case comes from runs by hand on the extracted netlist, whose decks are not committed.

Two tests in `tests/test_benches.py` hold the probe to a second method.

| Test | Compared with | Tolerance | Result at tt, 27 °C, commit 4f891b1 |
|---|---|---|---|
| `test_probe_formula_gives_the_loop_gain_of_a_linear_loop` | the closed-form loop gain of a linear stand-in for bb_buffer, with finite impedance on both sides of the break | 0.05 dB, 0.5% of GBW, 0.3° | within 0.001 dB, 0.03% and 0.01° |
| `test_probe_agrees_with_the_loop_broken_at_the_inn_gate` | the loop broken at the INN gate by a 1 GH inductor for DC and a 1 F capacitor for AC | 0.5 dB, 2% of GBW, 1° | within 0.001 dB, 0.59% and 0.12° |

The second test cannot see a lost current injection, because the voltage injection alone already gives the loop gain at a gate. The linear stand-in can. Its INN has 20 kΩ and 3 pF to ground, and the voltage injection alone reads 3.3 dB more gain and 24% more GBW than its true loop gain, far outside the first test's tolerance.

### swing

The swing bench holds INP at mid-supply and feeds INN through 1 MΩ from the input and 1 MΩ from OUT. The input sweeps from 0.3 V below VSS to 0.3 V above VDD, so the output is driven against each rail in turn. The bench prints VDD less the highest output and the lowest output. The input pairs stay at mid-supply, so the bench measures the output stage and not the common-mode range.

`test_swing_agrees_with_the_follower_driven_to_each_rail` holds both figures at tt, 27 °C within 10% of a follower whose input sits at a rail, with the same load and 2 MΩ to the far end of the gain network. The low headroom is about twice the high one there, so the test also catches a swapped rail.

### offset

The offset bench runs the op bench's follower and prints only `vos_mv`. signoff runs it once for each of 40 mismatch samples at tt, 27 °C and judges 3σ about the mean. `make mc` runs it with 500 samples and writes `runs/mc_offset.md`, as `doc/mc.md` describes.

### psrr

The psrr bench measures how much of a supply's ripple reaches the output of the unity-gain follower. INP sits at a common mode, OUT drives INN, and the load of 100 kΩ and 10 pF goes to a mid-supply source. VSS is fed from a source of 0 V, so that it can carry AC. One AC run puts 1 V on VDD and the next puts 1 V on VSS. The closed-loop gain is 1, so the rejection of a supply is −20·log10|v(OUT)| in dB, positive when the ripple is attenuated.

The bench runs at three common modes, each with both runs.

| Common mode | Source | Figures |
|---|---|---|
| mid-supply | VDD/2 | `vdd_1k_db`, `vss_1k_db` |
| start of the pair hand-over | `cm_start_v` of the prediction, where MPSW carries 10% of the tail current | `vdd_start_1k_db`, `vss_start_1k_db` |
| end of the pair hand-over | `cm_end_v` of the prediction, where MPSW carries 90% of it | `vdd_end_1k_db`, `vss_end_1k_db` |
| worst of the three | the least figure of each supply | `vdd_worst_1k_db`, `vss_worst_1k_db` |

All figures are taken at 1 kHz. The rows psrr_vdd and psrr_vss judge the mid-supply figures against 60 dB. They are stretch rows, so they gate nothing. The figures at the ends and the worst go to the datasheet. Finding 18 of the design review expects the poorest rejection near the hand-over, because VSW is referred to VDD, so the split of the tail between the pairs moves with VDD.

The extracted netlist has no device currents, so the bench cannot find the hand-over itself. It takes both ends from the prediction that `troic size` writes for the run's corner, temperature and supply in `build/size/bb_buffer.json`, the entries `cm_start_v` and `cm_end_v` under `common`. A deck cannot read that table, so signoff runs the bench as a command, `benches/psrr.py`. The command reads the prediction, writes a deck from signoff's header, the netlist and `benches/psrr.sp` with the two ends as the parameters `handover_start` and `handover_end`, runs ngspice in the run's folder and prints the figures. The deck also writes `psrr_table.txt`, which holds the rejection of both supplies at 1 Hz and at 1 kHz at each common mode.

The command fails the run, and prints no figure, on any of these:

- a missing or garbled device table, or one without a prediction for the run's point
- a prediction without both ends, or with ends that do not lie in order between 0 V and VDD
- a missing or garbled environment variable of signoff, or a missing header or netlist
- an ngspice error or a figure that the deck did not print

The worst of three common modes is not the least over every common mode. The rejection changes steeply inside the hand-over, and the bench does not sweep it. Each AC run solves its own operating point, which takes most of its time on the extracted netlist, so a sweep fine enough to interpolate the ends would cost many times the three common modes.

### cmrr

The cmrr bench measures the common-mode rejection of the open-loop amplifier. A 1 GH inductor from OUT to INN closes the follower for DC, so the output settles at the common mode. A 1 F capacitor from INN to a source drives INN for AC. At each common mode two AC runs follow.

| Run | INP | INN | Output |
|---|---|---|---|
| first | 1 V | 1 V through the capacitor | Ac, the common-mode gain |
| second | 1 V | 0 V | Ad + Ac/2 |

The rejection is |Ad|/|Ac| in dB, with Ad taken as the second output less half the first. Both gains come from the same frequency. Finding 27 of the design review showed that dividing the loop gain at 1 Hz by the common-mode gain at 1 kHz reads 8 to 18 dB too good.

The common modes are 0.1, 0.3, 0.6, 0.9 and 1.1 V at 1.2 V, as shares of VDD. The deck prints `cmrr_1k_db` at mid-supply and writes `cmrr_table.txt`, which holds at each common mode the rejection at 1 kHz and at 1 Hz, and Ad and Ac at 1 kHz in dB. The post script `benches/cmrr_post.py` reads the table and prints `cmrr_min_db`, the least rejection at 1 kHz over the five common modes, and `cmrr_min_cm_v`, the common mode where it lies. It takes the lower common mode of two equal figures. The script fails the run when the table is missing, when its columns are not those of the deck, when a line holds a field that is no finite number, and when the table's common modes differ from the deck's five by more than 1 uV. The specification has no CMRR row. The project's rows cmrr_1k and cmrr_min in `signoff/bb_buffer.toml` carry no limit, so they gate nothing, but they make the sign-off run the bench and record `cmrr_1k_db` and `cmrr_min_db` for the datasheet. They hold at all 15 points.

Five common modes cannot resolve the hand-over. At the 15 points `troic check op` puts it between 0.44 and 0.70 V on the schematic, and only mid-supply lies in it. `cmrr_min_db` is therefore the least of the five, not the least over every common mode.

### Second methods of psrr and cmrr

Two tests in `tests/test_benches.py` hold the AC figures at 1 Hz, read from the bench's table, to the same figure from two DC operating points. Both run at tt, 27 °C on the committed netlists, with KLU as signoff runs it. The DC decks in `tests/cases` set reltol to 1e-7, vntol to 1e-10 V and abstol to 1e-15 A, because the change of the output that they divide by is microvolts for psrr and tens of nanovolts for cmrr.

| Test | DC method | AC at 1 Hz | DC | Tolerance |
|---|---|---|---|---|
| `test_psrr_agrees_with_two_operating_points`, VDD | the follower at mid-supply with VDD 1 mV above and below 1.2 V, 20·log10(2 mV / change of OUT) | 62.134 dB | 62.107 dB | 1 dB |
| the same test, VSS | the same with VSS 1 mV above and below 0 V | 71.390 dB | 71.387 dB | 1 dB |
| `test_cmrr_agrees_with_two_operating_points` | INN held at OUT plus INP less 0.3 V by a controlled source, INP 1 mV above and below 0.3 V, 20·log10(change of the common mode / change of INP less INN) | 95.342 dB | 95.347 dB | 1 dB |

The psrr test also checks that the two supplies differ by more than 3 dB and that VSS differs between 1 Hz and 1 kHz by more than 1 dB, so swapped supplies or a swapped frequency fail it. The cmrr test checks that both inputs moved by 2 mV. In the cmrr DC method the output is held within microvolts, so the gain error of the follower does not enter. The figures are those that `PYTHONPATH=src .venv/bin/pytest -s tests/test_benches.py -k "psrr or cmrr"` printed at commit d8cafe1.

`tests/test_psrr_bench.py` holds the command to hand-made predictions and figures. Each point takes its own ends. Ends just inside the rails pass, and ends on or past a rail or out of order fail. The worst is the least of each supply whichever common mode holds it. A missing table, point, end, figure, environment variable or netlist fails. One test runs the command as signoff does at tt, 27 °C on the committed netlists, with the ends that `troic check op` reads on the schematic standing in for the prediction (`tests/cases/handover_prediction.json`), and checks that the deck ran at mid-supply, the start and the end in that order and that each printed figure is its table row's. `tests/test_cmrr_post.py` does the same for the post script, with the least at the first, the middle and the last common mode, equal figures, a common mode 0.9 uV and 1.1 uV off the deck's, and garbled and missing tables.

### noise

The noise bench runs a noise analysis of the unity-gain follower from 10 Hz to 100 kHz, at 20 points a decade, with INP at mid-supply and OUT fed back to INN. ngspice refers the noise at OUT to INP through the follower's gain, and the bench prints four figures of that input-referred noise. No row of the specification judges them. They are figures for the datasheet.

| Figure | Meaning |
|---|---|
| `en_1k_nv` | density at 1 kHz, in nV/√Hz |
| `en_100k_nv` | density at 100 kHz, in nV/√Hz |
| `vn_rms_uv` | rms noise from 10 Hz to 100 kHz, as ngspice's noise analysis integrates it, in uV |
| `fc_khz` | flicker corner, the first frequency at which the density falls through √2 times its 100 kHz value, in kHz |

The flicker corner takes the density at 100 kHz as the white floor. Where flicker noise still adds to the density at 100 kHz, the corner lies below the frequency at which flicker noise equals the thermal noise alone.

#### Second method

`troic.sizing.noise` works out the thermal noise of the two input pairs and of the summing devices MP3, MP4, MN3 and MN4 by hand. It takes each device's current, IC and gm from the prediction of `troic size` at the corner, temperature and supply, and the slope factor n that troic fitted at the device's length and finger width. Each device's drain-current noise is

    S = 4kT·n·Γ·gm,  with Γ = (1/2 + 2/3·IC)/(1 + IC)

so Γ runs from 1/2 in weak inversion to 2/3 in strong inversion. The pairs turn an input voltage into gm(MP1) + gm(MN1) of output current, and the drain noise of each of the eight devices reaches the output branch whole, so

    en² = (S(MP1) + S(MP2) + S(MN1) + S(MN2) + S(MP3) + S(MP4) + S(MN3) + S(MN4)) / (gm(MP1) + gm(MN1))²

MN1 and MP4 inject at TR, under the cascode MP6. MN2 and MP3 inject at TL and reach the output through MP5 and the bottom mirror. MP1 and MN4 inject at BR, and MP2 and MN3 at BL, where the mirror's input loop turns the noise of MN3 into a current at the drain of MN4. BL and BR pass only a share k = gm6/(gm6 + gds4) on to MN5 and MN6, because MN3 and MN4 run near triode. That share scales the PMOS pair's gm and the noise of MP1, MP2, MN3 and MN4 alike. The troic architecture (section Verification) puts the stage's Gm at 0.68 to 0.87 of the pairs' gm, lowest where the PMOS pair works alone, where that ratio is k itself. At k = 0.68 the hand figure at tt, 27 °C rises by only 2.1%, so the calculation leaves k out.

The hand figure at tt, 27 °C comes from the device table of `troic size amp specs/bb_buffer.toml` at commit a66540e and the tables of `troic fit` at mos_tt, 27 °C.

| Device | ID (uA) | IC | gm (uS) | n | Γ | Share of the hand figure's power |
|---|---|---|---|---|---|---|
| MP1, MP2 | 0.213 | 0.041 | 6.59 | 1.201 | 0.507 | 6.9% each |
| MN1, MN2 | 0.319 | 0.065 | 9.60 | 1.209 | 0.510 | 10.3% each |
| MP3, MP4 | 1.002 | 2.00 | 15.93 | 1.195 | 0.611 | 20.1% each |
| MN3, MN4 | 0.896 | 6.26 | 9.38 | 1.211 | 0.644 | 12.7% each |

The tests in `tests/test_noise.py` run the bench on the committed schematic at tt, 27 °C and compare its 100 kHz density with the hand figure. The tolerance is 25% of the hand figure (the troic architecture, section Verification). The results below come from `PYTHONPATH=src .venv/bin/pytest tests/test_noise.py` at commit 1197a3c.

| Hand figure | By hand (nV/√Hz) | Bench (nV/√Hz) | Bench against hand | Test |
|---|---|---|---|---|
| all eight devices | 60.44 | 76.42 | +26.4% | fails, kept as an expected failure |
| without MN3 and MN4 | 52.23 | 76.42 | +46.3% | passes, since it must fall outside 25% |

The first case misses its tolerance by 1.4%, and the test stays in the suite as a strict expected failure. Most of the gap comes from the kit's PMOS model. PSP scales the channel's thermal noise by FNT, and the kit sets FNTO to 1.85 for sg13_lv_pmos and to 1.0 for sg13_lv_nmos. The formula above leaves that factor out. With the four PMOS terms scaled by 1.85, the hand figure becomes 73.04 nV/√Hz, which the bench exceeds by 4.6%, and 66.41 nV/√Hz without MN3 and MN4, which it exceeds by 15.1%. The 25% tolerance would then no longer tell the figure without MN3 and MN4 from the full one.

Three more tests run the bench on stand-ins for bb_buffer and hold every figure to a closed form. In the first stand-in, OUT copies a node that a 100 kΩ resistor with a flicker model feeds from INP, at 1 uA. Its density is 4kT·R + R²·KF·I²/f, with the corner of flicker and thermal noise at 6.03 kHz. The second adds the noise of a tank that resonates at 30 kHz with a Q of 5. Its density falls through the level near 5 kHz, rises above it on the peak and falls through it again near 40 kHz, so a corner read on the wrong crossing or edge fails. The third makes no noise, and its run must fail.

| Stand-in | Figure | Closed form | Bench | Tolerance |
|---|---|---|---|---|
| resistor with flicker noise | `en_1k_nv` (nV/√Hz) | 107.97 | 107.97 | 1% |
| resistor with flicker noise | `en_100k_nv` (nV/√Hz) | 41.92 | 41.92 | 1% |
| resistor with flicker noise | `vn_rms_uv` (uV) | 16.06 | 16.06 | 1% |
| resistor with flicker noise | `fc_khz` (kHz) | 5.383 | 5.398 | 1% |
| with the noise peak | `fc_khz` (kHz) | 5.047 | 5.051 | 1% |
| without noise | all | none | the measure of the corner fails, so the run fails | must fail |

Further tests hold the hand calculation to hand-worked values, such as the drain noise of a weak-inversion device against 2q·ID. They check that a figure 25.01% above or below its reference fails and one 24.99% from it passes, and that a missing device, slope factor, gm or prediction fails. They also check that a figure that is missing, printed twice, garbled, not positive or left by a failed measure fails the reading of the bench's log.

#### Special cases

KLU, which the sign-off configuration selects, runs no noise analysis. The bench therefore selects Sparse 1.3 for the noise analysis and KLU again after it. On the extracted netlist ngspice finds the matrix singular at some wire nodes, and Sparse then falls back on gmin stepping. At commit b571c44, before the shunt below, `signoff sim signoff/bb_buffer.toml noise -j 3 --at temp=-40,27,85` took 2 to 7 minutes a run, and the run at fs, 85 °C was stopped after 17 minutes. The bench therefore sets `rshunt`, a shunt of 1 TΩ from every node to ground, for its noise analysis. ngspice then solves the operating point at once, and the 14 runs that finished without it agree with the runs below within 0.4%. At commit a66540e one run on the extracted netlist at tt, 27 °C took 29 seconds in `signoff sim signoff/bb_buffer.toml noise --corner tt -j 1`, and 3 seconds with `--schematic`.

ngspice's measures read no noise plot. The bench therefore runs an AC sweep over the same points and copies the spectrum into its plot, where the measures find the 1 kHz density and the corner. Both sweeps take their points from one list, because a measure pairs the copied spectrum with the AC sweep's frequencies by index. A measure finds no interval at the last point of a sweep, so the bench reads the 100 kHz density as the last point of the spectrum.

#### Results

The section Results, Supply and common-mode rejection, noise and Gm, gives the noise figures of the sign-off run at all 15 points. The same figures came from `signoff sim signoff/bb_buffer.toml noise -j 3 --at temp=-40,27,85` at commit a66540e.

The flicker corner that the bench shows lies between 2.89 kHz at fs, −40 °C and 6.30 kHz at ff, −40 °C, and at 4.25 kHz at tt, 27 °C. The corner moves much more than the densities, because it depends on the difference between flicker noise and the floor. The same command with `--schematic` at commit a66540e gives densities within 3% of these and corners up to 10% higher, except at fs, −40 °C. There the extracted netlist reads 74.3 nV/√Hz at 100 kHz against 65.9 nV/√Hz on the schematic, and a corner of 2.89 kHz against 4.22 kHz. The bench does not show which part of the extracted netlist adds that noise.

`signoff run` runs no bench that no row uses. The project's rows noise_1k, noise_100k and noise_rms in `signoff/bb_buffer.toml` carry no limit, so they gate nothing, but they make the sign-off run the bench at all 15 points and record its figures for the datasheet.

### cmgm

The cmgm bench measures the input stage's effective transconductance Gm at every common mode from VSS to VDD in 25 mV steps, 49 in all. Gm is the pairs' gm less what the folding nodes lose, and it sets GBW.

| Element | Value |
|---|---|
| INP | the common mode VCM, in 25 mV steps, each rising smoothly in 5 us and then held for 10 us |
| Gain network | 1 MΩ from OUT to INN and 1 MΩ from INN to a reference source, so the feedback factor stays 1/2 |
| Reference source | 2·VCM − VDD/2, which holds OUT at mid-supply at every step, plus a 20 mV sine at 100 kHz |
| Load | rload and cload of the corner to mid-supply |
| Transient | to 750 us with steps of at most 0.5 us, resampled on 0.5 us |

In each held period, one period of the 100 kHz sine, the post script `benches/cmgm_post.py` takes the sine's complex amplitude at OUT and across the inputs, v(INP) − v(INN), by the trapezoidal rule. Their ratio is the open-loop gain A at 100 kHz. There the loop falls at 20 dB a decade, so Gm = |A|·2π·100 kHz·(CC1 + CC2), and the deviation of Gm is that of |A|.

| Figure | Meaning |
|---|---|
| `gm_dev_pct` | 100·(max − min)/(max + min) of Gm over the 49 steps, judged by the stretch row gm_flatness, ±15% |
| `cm_gm_least_v`, `cm_gm_greatest_v` | the common modes of the least and the greatest Gm |
| `gain_100k_mid` | \|A\| at 100 kHz at mid-supply |

The troic architecture (section Verification) plans this bench as the loop probe in AC at each common mode. Every AC analysis solves its operating point afresh, with dynamic gmin stepping from zero, which takes 3 to 4 s on the extracted netlist. A first draft of the deck that ran the probe's two AC runs at each of the 49 common modes, never committed, took 7 minutes in `signoff sim signoff/bb_buffer.toml cmgm --corner tt --at temp=27 -j 1` at commit fc35358. The bench therefore carries all 49 steps in one transient, which solves each time step from the last one. The committed deck, run by hand in ngspice on the extracted netlist of that commit at tt, 27 °C, took 28 s.

The post script fails the run when the transient is missing, when a line is not four numbers with equal times, when the times do not rise, when a held period holds fewer than 16 samples or does not span its period, and when a step has no signal across the inputs. `tests/test_cmgm.py` tests it on made-up transients, with the least and the greatest gain in both orders, a deviation of 15.1% just past the row, a garbled, a missing and a short transient, and a run without its environment. It also holds the deck's steps equal to those that the post script reads.

Two tests hold the bench to a second method at tt, 27 °C on the committed netlists.

| Test | Compared with | Tolerance |
|---|---|---|
| `test_the_stepped_transient_agrees_with_the_loop_probe` | \|A\| from the loop probe in AC (`tests/cases/cmgm_probe.sp`) at 0.1, 0.6 and 1.1 V | 3% |
| `test_the_bench_gm_agrees_with_the_prediction_where_each_pair_works_alone` | the Gm that `troic size` predicts at 0.3 V, where the PMOS pair works alone, and at 0.9 V, where the NMOS pair does | 15% |

At commit 2317cc3 the first test printed these figures. The loop probe's \|T\| times 2 agreed with its own \|A\| within 0.1%.

| Common mode | Transient \|A\| | Loop probe \|A\| | Difference |
|---|---|---|---|
| 0.1 V | 8.995 | 9.095 | −1.1% |
| 0.6 V | 12.202 | 12.368 | −1.3% |
| 1.1 V | 13.312 | 13.446 | −1.0% |

The guide Sizing of bb_buffer, section Input stage over the common mode, gives the second test's figures and how troic predicts Gm.

## The op check

`troic check op` reads on the schematic what the op bench cannot read on the extracted netlist. `make` runs it as `make check-op` before the sign-off run, and a miss stops `make`. The check takes the circuit of `benches/op.sp`, the follower at mid-supply, and runs it on `cells/bb_buffer.spice` and the leaf cells under `cells/` at 1.2 V. It runs the 15 points of the sizing, one ngspice process each, in `build/check_op/<corner>_<temp>/`.

| Corner | MOS | Resistors | MIM capacitors |
|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ |
| ss | mos_ss | res_wcs | cap_wcs |
| ff | mos_ff | res_bcs | cap_bcs |
| sf | mos_sf | res_wcs | cap_bcs |
| fs | mos_fs | res_bcs | cap_wcs |

Each corner runs at −40, 27 and 85 °C with the rload and cload of that corner in the locked limits file. At each point the check reads these figures.

| Figure | Meaning |
|---|---|
| margin of MP3, MP4, MP5, MP6, MN5, MN6, MPOUT and MNOUT | \|VDS\| − \|VDSsat\| at the operating point, from ngspice's `vds` and `vdss` of the device |
| IB | drain current of MB1 |
| `cm_start_v`, `cm_switch_v`, `cm_end_v` | the common modes at which MPSW carries 10%, 50% and 90% of the current of MPT, the NMOS pair's share of the tail |
| `vos_start_mv`, `vos_end_mv` | OUT less INP at `cm_start_v` and at `cm_end_v` |

The hand-over figures come from two DC sweeps of the input in 2 mV steps, from mid-supply down to 0.2 V and from mid-supply up to 1.0 V, read by linear interpolation. Both sweeps start at mid-supply, because ngspice solves a sweep's first point from scratch. A single sweep from 0.2 V needed source stepping at tt, 85 °C, with a missing pivot on the way, which the project's ngspice runner counts as a failed run.

The check prints a table with one line a point, the least margin and where it lies, and then `check op: PASS` or a line that starts with `check op: FAIL`. It also writes the table and the verdict to `build/check_op/report.md`. It fails, and exits non-zero, on any of these:

- a margin below 0 mV at any point
- a run that fails, such as an ngspice error line, a non-zero exit or a time-out
- a figure that is missing, printed twice or no number
- a point that did not run

MN3 and MN4 are not judged, because they run below VDSsat by design (the troic architecture, section Offset budget).

| Option | Meaning | Default |
|---|---|---|
| `--build` | folder that holds `check_op/` | `build` |
| `--cells` | folder of the schematic netlists | `cells` |
| `--jobs` | ngspice processes at once | the core count |

### Tests of the op check

The tests in `tests/test_check_op.py` hold the judging and the reading to hand-made values: a margin of −0.1 mV fails and one of +0.1 mV passes, the least margin is found whichever point or device comes first, and a missing device line, a garbled number, a missing point and a failed run each fail the check. One test runs the check at tt, 27 °C and compares each kind of figure with a second reading.

| Figure | Compared with | Tolerance | Result |
|---|---|---|---|
| VDS of MN6 | v(B) − v(BR) of the same run, its drain and source | 1 mV | equal to 1 uV |
| VDS of MNOUT | v(OUT) of the same run, its drain, with its source on VSS | 1 mV | equal to 1 uV |
| VDSsat of each judged device | UT·(2·sqrt(IC + 0.25) + 3) at the device's IC in the device table | 20% | 3 to 13% under the hand figure |
| IB | the IB that `troic size` predicts | 20% | +1.3% |
| MPSW's share at `cm_start_v` and `cm_end_v` | an operating point at each of these common modes | 0.002 | 0.0999 and 0.8999 |
| `vos_start_mv`, `vos_end_mv` | OUT less INP of the same operating points | 0.02 mV | within 0.001 mV |

A further test takes MN6 out of a copy of the summing mirror and runs the check at tt, 27 °C, which must fail.

## Running one bench

You run one bench at one corner with `signoff sim`. Without `--schematic` it runs on the extracted netlist.

```
signoff sim signoff/bb_buffer.toml loop --corner tt --schematic --at temp=27
```

Without `--at`, the bench runs at each temperature of its rows and at the stretch supply of 1.0 V. Without `--corner`, it runs at all five corners. You name several benches at once by listing them, and `-j` sets the cores. signoff prints each run's figures and the rows they meet or miss, and it leaves each run's deck and log under `build/signoff/bb_buffer.sim.BENCH/spec/`. The offset bench runs with the 40 mismatch samples of its row, and `--samples` sets another count.

## Results

The first table gives the figures of `signoff run signoff/bb_buffer.toml` at commit 40270ad, on the extracted netlist of bb_buffer at 1.2 V. This is the sign-off. The op and loop benches take their figures with the follower at mid-supply, INP driven from an ideal voltage source and the load to mid-supply. A source resistance at INP lowers the phase margin, as section loop describes.

| Corner | Temp (°C) | Gain (dB) | GBW (MHz) | PM (°) | Swing high (mV) | Swing low (mV) | Iq (uA) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 71.2 | 1.305 | 67.5 | 13.0 | 23.8 | 7.12 |
| tt | 27 | 73.7 | 1.398 | 64.8 | 15.6 | 32.2 | 9.64 |
| tt | 85 | 74.2 | 1.507 | 64.9 | 17.9 | 41.1 | 12.01 |
| ss | −40 | 78.2 | 1.288 | 76.7 | 13.3 | 25.6 | 6.47 |
| ss | 27 | 78.4 | 1.368 | 75.1 | 16.2 | 34.7 | 8.62 |
| ss | 85 | 77.1 | 1.370 | 73.5 | 18.6 | 44.2 | 10.59 |
| ff | −40 | 66.0 | 1.343 | 64.3 | 12.6 | 22.5 | 7.93 |
| ff | 27 | 68.2 | 1.513 | 59.5 | 15.1 | 30.4 | 10.70 |
| ff | 85 | 71.2 | 1.626 | 55.2 | 17.4 | 38.7 | 13.83 |
| sf | −40 | 66.6 | 1.139 | 67.3 | 12.7 | 24.7 | 6.26 |
| sf | 27 | 68.4 | 1.203 | 61.7 | 15.3 | 33.4 | 8.45 |
| sf | 85 | 69.3 | 1.273 | 60.2 | 17.5 | 42.6 | 10.56 |
| fs | −40 | 77.5 | 1.015 | 69.2 | 13.1 | 23.1 | 8.26 |
| fs | 27 | 78.7 | 1.659 | 68.7 | 15.8 | 31.3 | 11.05 |
| fs | 85 | 78.2 | 1.667 | 68.3 | 18.2 | 39.9 | 13.72 |

Every point meets the specification. The least room is in the phase margin at ff, 85 °C, 0.24° over its 55°, and the GBW at fs, −40 °C, 1.5% over its 1 MHz. troic's design targets of 1.15 MHz and 60° (the troic architecture, section Margins of the sized design) are missed at four points, and the gain and current targets of 64 dB and 14 uA are met. The offset row gives a 3σ of 3.52 mV over its 40 samples, the systematic offset stays within its 0.3 mV at worst −0.27 mV at ff, −40 °C, and ns_prediction lies between +0.78% and +1.78%. `doc/layout.md` (section Schematic and extracted netlist) compares each row with the schematic.

These figures hold with the follower at mid-supply. With the input at 0.2 V and at 0.35 V, where the PMOS pair works alone and OUT sinks the load's current, the loop gain lies under the 60 dB of the specification at every corner and temperature, and at 0.45 V it does so at most of them. Most of that loss comes from the output stage sinking the load's current. From 0.2 to 0.45 V the GBW falls under its 1 MHz at many corners and temperatures, because the input stage's Gm falls where the PMOS pair works alone, as the gm_flatness miss shows. With no load at OUT, the supply current at ff, 85 °C exceeds the 15 uA of the specification with the input at 0.75, 0.9 and 1.0 V. The rows are judged on the op and loop benches at mid-supply only, so these cases miss no row, and no bench of the sign-off measures them. They come from runs by hand on the extracted netlist, whose decks are not committed, and this guide gives none of their measured figures.

The second table gives the figures of the sign-off run of `make` at commit 624d4dc, on the hierarchical schematic at 1.2 V, before bb_buffer was laid out. The schematic has not changed since.

| Corner | Temp (°C) | Gain (dB) | GBW (MHz) | PM (°) | Swing high (mV) | Swing low (mV) | Iq (uA) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 70.9 | 1.322 | 73.7 | 11.3 | 22.6 | 7.09 |
| tt | 27 | 73.4 | 1.446 | 72.2 | 13.9 | 31.0 | 9.61 |
| tt | 85 | 73.9 | 1.550 | 72.0 | 16.1 | 39.9 | 11.98 |
| ss | −40 | 77.9 | 1.296 | 82.8 | 11.6 | 24.5 | 6.45 |
| ss | 27 | 78.2 | 1.391 | 81.6 | 14.5 | 33.5 | 8.60 |
| ss | 85 | 76.9 | 1.403 | 80.1 | 16.9 | 43.1 | 10.57 |
| ff | −40 | 65.8 | 1.351 | 68.1 | 10.9 | 21.3 | 7.91 |
| ff | 27 | 67.9 | 1.518 | 65.3 | 13.4 | 29.2 | 10.65 |
| ff | 85 | 70.8 | 1.697 | 62.7 | 15.6 | 37.5 | 13.78 |
| sf | −40 | 66.4 | 1.156 | 71.9 | 11.0 | 23.5 | 6.25 |
| sf | 27 | 68.2 | 1.259 | 68.8 | 13.6 | 32.2 | 8.42 |
| sf | 85 | 69.1 | 1.323 | 67.5 | 15.7 | 41.4 | 10.52 |
| fs | −40 | 77.1 | 1.265 | 74.9 | 11.4 | 21.9 | 8.23 |
| fs | 27 | 78.4 | 1.703 | 75.9 | 14.1 | 30.1 | 11.01 |
| fs | 85 | 78.0 | 1.722 | 75.0 | 16.4 | 38.7 | 13.68 |

On the schematic every point meets the specification and troic's design targets of 64 dB, 1.15 MHz, 60° and 14 uA. The least room is in the gain at ff, −40 °C, the GBW at sf, −40 °C and the phase margin at ff, 85 °C. The systematic offset of the op bench stays within its 0.3 mV at every point, at worst −0.28 mV at ff, −40 °C.

### Supply and common-mode rejection, noise and Gm

The tables of this section give the figures of the sign-off run of `make` at commit 95159c7, on the extracted netlist of bb_buffer at 1.2 V. The psrr bench ran with the hand-over ends that `troic size` predicted at that commit. The first table gives the psrr figures, in dB at 1 kHz.

| Corner | Temp (°C) | VDD, mid-supply | VDD, start | VDD, end | VDD, worst | VSS, mid-supply | VSS, start | VSS, end | VSS, worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 52.1 | 49.2 | 66.6 | 49.2 | 64.4 | 61.1 | 69.9 | 61.1 |
| tt | 27 | 63.9 | 45.2 | 65.6 | 45.2 | 68.6 | 56.8 | 70.0 | 56.8 |
| tt | 85 | 67.6 | 43.0 | 64.2 | 43.0 | 70.8 | 53.8 | 70.1 | 53.8 |
| ss | −40 | 58.6 | 55.2 | 63.2 | 55.2 | 67.3 | 62.8 | 67.5 | 62.8 |
| ss | 27 | 59.4 | 49.3 | 62.6 | 49.3 | 67.4 | 58.6 | 67.6 | 58.6 |
| ss | 85 | 59.5 | 45.7 | 61.3 | 45.7 | 67.4 | 55.1 | 67.6 | 55.1 |
| ff | −40 | 44.8 | 44.9 | 70.4 | 44.8 | 59.0 | 59.0 | 72.4 | 59.0 |
| ff | 27 | 43.7 | 42.0 | 69.2 | 42.0 | 57.5 | 55.1 | 72.5 | 55.1 |
| ff | 85 | 52.4 | 41.2 | 71.9 | 41.2 | 63.6 | 52.7 | 72.5 | 52.7 |
| sf | −40 | 51.5 | 52.3 | 65.8 | 51.5 | 63.0 | 62.9 | 70.0 | 62.9 |
| sf | 27 | 51.6 | 47.4 | 64.9 | 47.4 | 63.0 | 58.4 | 70.0 | 58.4 |
| sf | 85 | 58.5 | 44.5 | 63.2 | 44.5 | 66.0 | 55.0 | 69.9 | 55.0 |
| fs | −40 | 56.1 | 46.6 | 67.6 | 46.6 | 67.3 | 59.4 | 70.0 | 59.4 |
| fs | 27 | 68.8 | 43.2 | 66.6 | 43.2 | 70.5 | 55.3 | 70.2 | 55.3 |
| fs | 85 | 65.7 | 41.8 | 66.1 | 41.8 | 70.5 | 52.7 | 70.4 | 52.7 |

psrr_vdd is met at 4 of the 15 points and psrr_vss at 13. Both rows are stretch rows and gate nothing, and `signoff/pending` records the misses. At every point the start of the hand-over is the worst of the three common modes, except for VDD at ff and sf, −40 °C and for VSS at ff, −40 °C, where mid-supply is. The poorest figure of the table is VDD at the start of the hand-over at ff, 85 °C, the point that finding 18 names.

The second table gives the figures of the cmrr, noise and cmgm benches from the same run. The rejection is in dB at 1 kHz, the common modes are in V, the densities in nV/√Hz, the rms noise from 10 Hz to 100 kHz in uV and the flicker corner in kHz.

| Corner | Temp (°C) | cmrr_1k_db | cmrr_min_db at its common mode | en_1k_nv | en_100k_nv | vn_rms_uv | fc_khz | gm_dev_pct (%) | cm_gm_least_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 50.4 | 50.4 at 0.6 | 183.3 | 73.0 | 27.12 | 4.72 | 20.4 | 0.475 |
| tt | 27 | 60.9 | 60.9 at 0.6 | 186.6 | 77.4 | 28.23 | 4.25 | 20.3 | 0.375 |
| tt | 85 | 69.3 | 61.7 at 1.1 | 199.7 | 80.5 | 29.90 | 4.65 | 41.2 | 1.200 |
| ss | −40 | 57.8 | 57.8 at 0.6 | 176.2 | 72.1 | 26.76 | 4.58 | 19.5 | 0.425 |
| ss | 27 | 58.5 | 58.5 at 0.6 | 194.4 | 78.1 | 29.28 | 4.83 | 20.0 | 0.375 |
| ss | 85 | 58.6 | 58.6 at 0.6 | 211.8 | 84.0 | 31.64 | 4.97 | 19.1 | 0.325 |
| ff | −40 | 43.3 | 43.3 at 0.6 | 208.6 | 74.4 | 29.29 | 6.30 | 21.4 | 0.475 |
| ff | 27 | 42.1 | 42.1 at 0.6 | 194.4 | 76.6 | 28.59 | 4.83 | 20.7 | 0.425 |
| ff | 85 | 50.3 | 46.9 at 1.1 | 190.7 | 77.7 | 28.45 | 4.39 | 73.5 | 1.200 |
| sf | −40 | 49.6 | 49.6 at 0.6 | 217.3 | 82.7 | 31.60 | 5.40 | 19.9 | 0.475 |
| sf | 27 | 49.6 | 49.6 at 0.6 | 207.8 | 89.2 | 31.88 | 3.84 | 20.0 | 0.425 |
| sf | 85 | 55.6 | 55.6 at 0.6 | 210.5 | 92.5 | 32.73 | 3.62 | 28.7 | 1.200 |
| fs | −40 | 54.0 | 54.0 at 0.6 | 159.6 | 74.3 | 24.74 | 2.89 | 20.9 | 0.425 |
| fs | 27 | 71.9 | 71.9 at 0.6 | 176.8 | 67.8 | 25.83 | 5.32 | 20.5 | 0.375 |
| fs | 85 | 67.2 | 58.0 at 1.1 | 195.5 | 72.8 | 28.13 | 5.74 | 54.0 | 1.200 |

The least common-mode rejection lies at mid-supply, inside the hand-over, at 12 points, and at 1.1 V at tt, ff and fs, 85 °C. The poorest figure is at ff, 27 °C. The row gm_flatness is missed at every point. At −40 and 27 °C and at ss, 85 °C Gm varies by 19 to 21%, least where the PMOS pair works alone. At tt, ff, sf and fs, 85 °C the NMOS pair loses saturation near VDD and Gm falls at 1.2 V, which gives the worst figure of 73.5% at ff, 85 °C. The figure below shows Gm over the common mode at tt, 27 °C and at ff, 85 °C, with the Gm that `troic size` predicts. `doc/cmgm_figures.py` draws it from the run's cmgm folders.

![Gm of the input stage over the common mode](benches_cmgm.svg)

One run at tt, 27 °C on the extracted netlist took 45 s for psrr, of which ngspice took 26 s for its six operating points, and 70 s for cmrr, with ten, both with `signoff sim ... --corner tt -j 1` on a shared machine while the benches were written. The commit of those two runs was not recorded. The 15 points took 2 min 11 s for psrr at commit a050acc and 4 min 51 s for cmrr with the bench files of commit d8cafe1, both with `-j 3`. In the clean-clone CI run on 2 cores at commit 8fcdc78, the whole spec group with these benches took 1388 s.

### op bench and op check

The table gives `ns_error_pct` of `signoff sim signoff/bb_buffer.toml op --schematic -j 3` and the figures of `troic check op`, both at commit 8ab876a on the hierarchical schematic at 1.2 V. Margins, offsets and common modes come from the op check. At every point its least margin and its switch point agree within 1 mV with those of the op bench that still read devices, in the sign-off run of `make` at commit 624d4dc.

| Corner | Temp (°C) | ns_error_pct (%) | IB (nA) | Least margin (mV) | Device | cm_switch_v (V) | vos_start_mv | vos_end_mv |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | +0.47 | 199.7 | 30.0 | MP4 | 0.608 | −0.134 | +0.061 |
| tt | 27 | +0.42 | 256.6 | 43.5 | MP4 | 0.580 | −0.337 | +0.100 |
| tt | 85 | +0.07 | 309.2 | 51.9 | MN5 | 0.554 | −0.612 | +0.159 |
| ss | −40 | +0.03 | 178.5 | 31.5 | MP4 | 0.575 | +0.063 | +0.083 |
| ss | 27 | +0.10 | 229.7 | 43.5 | MP4 | 0.548 | −0.062 | +0.126 |
| ss | 85 | −0.01 | 276.1 | 55.4 | MP4 | 0.527 | −0.275 | +0.186 |
| ff | −40 | +0.85 | 225.3 | 28.4 | MP3 | 0.644 | −0.342 | +0.046 |
| ff | 27 | +0.69 | 289.5 | 40.8 | MP3 | 0.613 | −0.628 | +0.081 |
| ff | 85 | +0.14 | 352.2 | 41.2 | MP6 | 0.576 | −0.931 | +0.153 |
| sf | −40 | +0.47 | 179.9 | 28.2 | MP4 | 0.635 | −0.025 | +0.068 |
| sf | 27 | +0.46 | 231.1 | 40.8 | MP4 | 0.608 | −0.171 | +0.108 |
| sf | 85 | +0.25 | 277.8 | 55.3 | MP4 | 0.585 | −0.393 | +0.168 |
| fs | −40 | +0.45 | 223.8 | 32.8 | MP4 | 0.582 | −0.257 | +0.054 |
| fs | 27 | +0.35 | 288.0 | 45.3 | MP4 | 0.553 | −0.527 | +0.091 |
| fs | 85 | −0.10 | 348.4 | 17.0 | MN5 | 0.523 | −0.854 | +0.150 |

ns_prediction is met at every point, within +0.85% at ff, −40 °C. The least margin is 17.0 mV, of MN5 at fs, 85 °C, where MN3's VGS leaves MN5 little room (the troic architecture, section Offset budget). The same runs at 1.0 V give `ns_error_pct` from −0.83% to +0.17%. `build/check_op/report.md` holds every device's margin and `cm_start_v` and `cm_end_v`.

### Offset

The offset at tt, 27 °C is the same in the runs below within their sampling error. The 40 samples of the runs at 4f891b1 and 624d4dc differ because the mismatch draws follow the devices' order in the netlist, which became a hierarchy of leaf cells between the two.

| Run | Samples | Mean (mV) | σ (mV) | 3σ (mV) | Mean ± 3σ (mV) |
|---|---|---|---|---|---|
| `signoff run` at commit 4f891b1 | 40 | −0.07 | 0.91 | 2.72 | −2.79 to +2.65 |
| `make mc` at commit a530a73 | 500 | +0.10 | 1.07 | 3.20 | −3.10 to +3.30 |
| `signoff run` of `make` at commit 624d4dc | 40 | +0.20 | 0.98 | 2.95 | −2.76 to +3.15 |

All meet the 6 mV of the specification. σ is the sample standard deviation, with n − 1.

## Planted faults

Two planted faults of the sign-off run change the design source, write the netlist again and run one row.

| Fault | Change | Row | Result at commit 624d4dc |
|---|---|---|---|
| miller_quarter | CC1 and CC2 at a quarter of their capacitance | phase_margin | caught: −3.8° at ff, 85 °C, and under 22° at every point |
| pmos_half_width | MPOUT at half its width | swing_high | not caught: `troic size` refuses the design, so no bench runs |

`troic size` refuses the half-width MPOUT because A − B across the class-AB control falls to −38 mV at ss, 85 °C. signoff counts a failed build as no catch. Written past the refusal in a scratch run at commit 4f891b1, which was not repeated, the halved netlist still met swing_high, at most 32.3 mV at ss, 85 °C against 100 mV. The troic architecture, section Verification, expects this fault to go uncaught, because half of MPOUT still sources far more than the 6 uA that the swing bench draws. The design is not weakened to catch it.
