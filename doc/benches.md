# Benches of bb_buffer

The benches are ngspice decks under `benches/`. signoff runs each of them at the five corners of the specification and at −40, 27 and 85 °C, with the load of 100 kΩ and 10 pF to mid-supply, and judges the figures that they print against the rows of `signoff/bb_buffer.limits.toml` and `signoff/bb_buffer.toml`. Until bb_buffer is laid out, signoff runs them on the schematic netlists under `cells/`.

## Benches

| Bench | Circuit | Analysis | Prints | Rows |
|---|---|---|---|---|
| op | follower at mid-supply | DC operating point and a common-mode sweep | `iq_ua`, `ib_na`, `vos_sys_mv`, the saturation margins `sat_*_mv` and the offset at both ends of the pair hand-over | iq_total, ib_prediction, vos_sys, stack_saturation, iq_target |
| loop | follower broken between OUT and INN by a loop probe | two AC runs from 1 Hz to 1 GHz | `gain_db`, `gbw_mhz`, `pm_deg` | dc_gain, gbw, phase_margin and their targets |
| swing | inverting gain of −1 about mid-supply | DC sweep of the input | `high_headroom_mv`, `low_headroom_mv` | swing_high, swing_low |
| offset | follower at mid-supply, one mismatch sample a run | DC operating point | `vos_mv` | offset |

Every bench instantiates the block as `xdut vdd 0 inp inn out bb_buffer` and takes `{vdd}`, `{rload}` and `{cload}` from signoff. The loop, swing and offset benches touch only top-level nets and supply currents, so they will run unchanged on the extracted netlist. The op bench also reads device currents and saturation voltages of the schematic, and troic's own op check is to take these over once the top level is extracted.

### op

The op bench holds INP at mid-supply with OUT fed back to INN. It prints the supply current, the core current MB1 carries, the systematic offset and the saturation margin, VDS less VDSsat, of each device of the summing and output stacks. It then sweeps the common mode from 0.2 V to 1.0 V and prints where the current switch hands the tail from one pair to the other. `benches/op_post.py` reads the core current of the run and prints its error against the prediction of `troic size` for that corner and temperature.

### loop

The loop bench measures the loop gain of the unity-gain follower with Tian's probe. A voltage source sits in series between OUT and INN, and a current source feeds OUT. The first AC run drives the voltage source alone, and the second drives the current source alone. With Tv = −v(OUT)/v(INN) from the first run and Ti = 1/i − 1 from the second, where i is the current that flows from OUT to INN, the loop gain is

    T = (Tv·Ti − 1) / (Tv + Ti + 2)

The control script writes this over a common denominator, because i is nearly zero at low frequency, where the INN gate draws almost no current. The bench prints the gain at 1 Hz, the frequency where |T| crosses 1 and 180° plus the phase of T there.

Two tests in `tests/test_benches.py` hold the probe to a second method.

| Test | Compared with | Tolerance | Result at tt, 27 °C |
|---|---|---|---|
| `test_probe_formula_gives_the_loop_gain_of_a_linear_loop` | the closed-form loop gain of a linear stand-in for bb_buffer, with finite impedance on both sides of the break | 0.05 dB, 0.5% of GBW, 0.3° | within 0.001 dB, 0.03% and 0.01° |
| `test_probe_agrees_with_the_loop_broken_at_the_inn_gate` | the loop broken at the INN gate by a 1 GH inductor for DC and a 1 F capacitor for AC | 0.5 dB, 2% of GBW, 1° | within 0.001 dB, 0.65% and 0.08° |

The second test cannot see a lost current injection, because the voltage injection alone already gives the loop gain at a gate. The linear stand-in can. Its INN has 20 kΩ and 3 pF to ground, and the voltage injection alone reads 3.3 dB more gain and 24% more GBW than its true loop gain, far outside the first test's tolerance.

### swing

The swing bench holds INP at mid-supply and feeds INN through 1 MΩ from the input and 1 MΩ from OUT. The input sweeps from 0.3 V below VSS to 0.3 V above VDD, so the output is driven against each rail in turn. The bench prints VDD less the highest output and the lowest output. The input pairs stay at mid-supply, so the bench measures the output stage and not the common-mode range.

`test_swing_agrees_with_the_follower_driven_to_each_rail` holds both figures at tt, 27 °C within 10% of a follower whose input sits at a rail, with the same load and 2 MΩ to the far end of the gain network. The low headroom is about 1.5 times the high one, so the test also catches a swapped rail.

### offset

The offset bench is the op bench's follower without the device probes. signoff runs it once for each of 40 mismatch samples at tt, 27 °C and judges 3σ about the mean. `make mc` runs it with 500 samples and writes `runs/mc_offset.md`, as `doc/mc.md` describes.

## Running one bench

You run one bench at one corner on the schematic with `signoff sim`.

```
signoff sim signoff/bb_buffer.toml loop --corner tt --schematic --at temp=27
```

Without `--at`, the bench runs at each temperature of its rows and at the stretch supply of 1.0 V. Without `--corner`, it runs at all five corners. You name several benches at once by listing them, and `-j` sets the cores. signoff prints each run's figures and the rows they meet or miss, and it leaves each run's deck and log under `build/signoff/bb_buffer.sim.BENCH/spec/`. The offset bench runs with the 40 mismatch samples of its row, and `--samples` sets another count.

## Results

The table gives the figures of `signoff run signoff/bb_buffer.toml` at commit 596d313, on the schematic at 1.2 V.

| Corner | Temp (°C) | Gain (dB) | GBW (MHz) | PM (°) | Swing high (mV) | Swing low (mV) | Iq (uA) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 69.1 | 1.368 | 72.5 | 12.0 | 16.0 | 7.00 |
| tt | 27 | 71.8 | 1.555 | 70.3 | 14.8 | 21.9 | 9.55 |
| tt | 85 | 72.5 | 1.606 | 68.5 | 17.2 | 28.2 | 11.99 |
| ss | −40 | 76.0 | 1.297 | 80.1 | 12.3 | 17.5 | 6.32 |
| ss | 27 | 76.6 | 1.411 | 78.8 | 15.3 | 23.9 | 8.51 |
| ss | 85 | 75.4 | 1.431 | 77.1 | 17.9 | 30.6 | 10.52 |
| ff | −40 | 64.1 | 1.375 | 67.1 | 11.5 | 15.0 | 7.84 |
| ff | 27 | 66.4 | 1.570 | 63.5 | 14.3 | 20.5 | 10.63 |
| ff | 85 | 68.6 | 1.807 | 60.5 | 17.0 | 26.3 | 13.87 |
| sf | −40 | 64.4 | 1.170 | 71.0 | 11.7 | 16.7 | 6.12 |
| sf | 27 | 66.5 | 1.329 | 68.1 | 14.4 | 22.9 | 8.32 |
| sf | 85 | 67.6 | 1.418 | 65.6 | 16.7 | 29.3 | 10.47 |
| fs | −40 | 75.5 | 1.656 | 74.4 | 12.1 | 15.5 | 8.18 |
| fs | 27 | 77.0 | 1.774 | 72.6 | 15.0 | 21.2 | 11.02 |
| fs | 85 | 76.7 | 1.761 | 71.1 | 17.5 | 27.2 | 13.76 |

Every point meets the specification and troic's design targets of 64 dB, 1.15 MHz, 60° and 14 uA (the troic architecture, section Margins of the sized design). The least room is in the gain at ff, −40 °C and the phase margin at ff, 85 °C.

The offset of the same run at tt, 27 °C, from 40 samples, has a mean of −0.09 mV and a σ of 0.87 mV. 3σ about the mean spans −2.71 mV to +2.52 mV against the 6 mV of the specification. The systematic offset of the op bench misses its 0.3 mV at ff, −40 °C (−0.54 mV) and ff, 27 °C (−0.36 mV). signoff/pending lists it with the attempts made.

## Planted faults

Two planted faults of the sign-off run change the design source, write the netlist again and run one row.

| Fault | Change | Row | Result in the run above |
|---|---|---|---|
| miller_quarter | CC1 and CC2 at a quarter of their capacitance | phase_margin | caught: −3.6° at ff, 85 °C, and under 20° at every point |
| pmos_half_width | MPOUT at half its width | swing_high | not caught: at most 34.3 mV at ss, 85 °C against 100 mV |

The troic architecture, section Verification, expects the second miss. Half of MPOUT still sources far more than the 6 uA that the swing bench draws, and the design is not weakened to catch it.
