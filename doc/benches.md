# Benches of bb_buffer

The benches are ngspice decks under `benches/`. signoff runs each of them at the five corners of the specification and at −40, 27 and 85 °C, with the load of 100 kΩ and 10 pF to mid-supply, and judges the figures that they print against the rows of `signoff/bb_buffer.limits.toml` and `signoff/bb_buffer.toml`. Until bb_buffer is laid out, signoff runs them on the schematic netlists under `cells/`.

## Benches

| Bench | Circuit | Analysis | Prints | Rows |
|---|---|---|---|---|
| op | follower at mid-supply | DC operating point and a common-mode sweep | `iq_ua`, `ib_na`, `vos_sys_mv`, the saturation margins `sat_*_mv` and the offset at both ends of the pair hand-over | iq_total, ib_prediction, vos_sys, stack_saturation, iq_target |
| loop | follower broken between OUT and INN by a loop probe | two AC runs from 1 Hz to 1 GHz | `gain_db`, `gbw_mhz`, `pm_deg` | dc_gain, gbw, phase_margin and their targets |
| swing | inverting gain of −1 about mid-supply | DC sweep of the input | `high_headroom_mv`, `low_headroom_mv` | swing_high, swing_low |
| offset | follower at mid-supply, one mismatch sample a run | DC operating point | `vos_mv` | offset |

Every bench instantiates the block as `xdut` on the ports VDD, VSS, INP, INN and OUT, ties VSS to ground and takes `{vdd}`, `{rload}` and `{cload}` from signoff. The loop, swing and offset benches touch only top-level nets and supply currents, so they will run unchanged on the extracted netlist. The op bench also reads device currents and saturation voltages of the schematic, and troic's own op check is to take these over once the top level is extracted.

### op

The op bench holds INP at mid-supply with OUT fed back to INN. It prints the supply current, the core current MB1 carries, the systematic offset and the saturation margin, VDS less VDSsat, of each device of the summing and output stacks. It then sweeps the common mode from 0.2 V to 1.0 V and prints where the current switch hands the tail from one pair to the other. `benches/op_post.py` reads the core current of the run and prints its error against the prediction of `troic size` for that corner and temperature.

### loop

The loop bench measures the loop gain of the unity-gain follower with Tian's probe. A voltage source sits in series between OUT and INN, and a current source feeds OUT. The first AC run drives the voltage source alone, and the second drives the current source alone. With Tv = −v(OUT)/v(INN) from the first run and Ti = 1/i − 1 from the second, where i is the current that flows from OUT to INN, the loop gain is

    T = (Tv·Ti − 1) / (Tv + Ti + 2)

The control script writes this over a common denominator, because i is nearly zero at low frequency, where the INN gate draws almost no current. The bench prints the gain at 1 Hz, the frequency where |T| crosses 1 and 180° plus the phase of T there.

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

The offset bench is the op bench's follower without the device probes. signoff runs it once for each of 40 mismatch samples at tt, 27 °C and judges 3σ about the mean. `make mc` runs it with 500 samples and writes `runs/mc_offset.md`, as `doc/mc.md` describes.

## Running one bench

You run one bench at one corner on the schematic with `signoff sim`.

```
signoff sim signoff/bb_buffer.toml loop --corner tt --schematic --at temp=27
```

Without `--at`, the bench runs at each temperature of its rows and at the stretch supply of 1.0 V. Without `--corner`, it runs at all five corners. You name several benches at once by listing them, and `-j` sets the cores. signoff prints each run's figures and the rows they meet or miss, and it leaves each run's deck and log under `build/signoff/bb_buffer.sim.BENCH/spec/`. The offset bench runs with the 40 mismatch samples of its row, and `--samples` sets another count.

## Results

The table gives the figures of the sign-off run of `make` at commit 624d4dc, whose last step is `signoff run signoff/bb_buffer.toml`, on the hierarchical schematic at 1.2 V.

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

Every point meets the specification and troic's design targets of 64 dB, 1.15 MHz, 60° and 14 uA (the troic architecture, section Margins of the sized design). The least room is in the gain at ff, −40 °C, the GBW at sf, −40 °C and the phase margin at ff, 85 °C. The systematic offset of the op bench stays within its 0.3 mV at every point, at worst −0.28 mV at ff, −40 °C.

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
