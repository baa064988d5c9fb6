# Offset over mismatch samples

`make mc` runs the offset bench of bb_buffer over 500 fixed-seed mismatch samples and judges them against the offset row of the specification. It runs on the netlist that signoff extracts from the layout of bb_buffer, at the typical corner tt, at 27 °C and 1.2 V. `make mc` lays the block out first if it needs to. The locked row takes 40 samples in the sign-off, so this run gives you a closer look at the spread.

## Running it

```
make mc
make mc MC_JOBS=4
```

`MC_JOBS` sets the cores that signoff sim uses. By default it takes every core that `nproc` reports. The seeds are fixed, so the result does not depend on it.

## What it does

`make mc` runs two commands.

| Step | Command | What it does |
|---|---|---|
| Simulation | `signoff sim signoff/bb_buffer.toml offset --corner tt --samples 500 -j N --out build/signoff/bb_buffer.mc` | runs the offset bench once for each sample, with signoff's seeds 1 to 500 |
| Statistics | `troic mc build/signoff/bb_buffer.mc --samples 500 --simulation "..." --report runs/mc_offset.md` | reads every sample's `vos_mv`, judges the samples and writes the report |

The offset bench holds the input of the unity-gain follower at mid-supply and prints `vos_mv`, the output minus the input in mV. The offset row has no `at`, so signoff runs it at the temperature of the tt corner, 27 °C, and you need no `--at temp=27`. Every run's log shows the analysis at 27 °C, and `troic mc` refuses samples that ran at more than one temperature.

signoff leaves one folder for each sample, `build/signoff/bb_buffer.mc/spec/offset/tt_sample_N/`. It holds the deck `run.sp` and the ngspice log `run.log`, in which the bench prints the line `vos_mv = number`. `troic mc` reads that line from each of the 500 logs.

## The statistics

| Figure | Definition |
|---|---|
| Mean | the mean of the samples |
| σ | the sample standard deviation, with n − 1 in the denominator |
| 3σ | three times σ |
| Mean − 3σ and mean + 3σ | the two values that signoff's 3sigma statistic judges |
| Least and greatest sample | the extremes of the samples |

The limit is the max of the offset row, 6 mV, which `troic mc` reads from the specification's limits file. Both mean − 3σ and mean + 3σ must lie within it. The row gives only a max, and signoff fails a figure that meets a lone max by its sign alone, so a bound below −6 mV misses as well. A negative mean is judged as its mirror image would be.

The report ends with a histogram in 0.5 mV bins from −6 to 6 mV, with an open bin on each side. Each bin holds its lower edge.

## What it writes

| Output | Contents |
|---|---|
| `runs/mc_offset.md` | the generated report, committed: both commands, the source commit, the sample count, the figures above, the verdict and the histogram |
| `build/signoff/bb_buffer.mc/` | signoff's run folders, its table `spec/table.md` and its values `spec/values.csv`, not committed |

The source commit is `git rev-parse HEAD`, with `-dirty` when a tracked file differs from it. Commit your changes before you run `make mc`, so that the report names the sources that made it.

## Results

The run of `taskset -c 2-7 make mc MC_JOBS=6` at commit 0b2bb43, on the extracted netlist of the layout, gives a mean of 0.178 mV and σ of 1.055 mV over its 500 samples, so 3σ is 3.165 mV and mean ± 3σ spans −2.987 to 3.343 mV. The row is met. Its 500 simulations took 5 minutes of wall time on the 6 cores. The same design on the schematic, at commit a29a740, gave a mean of 0.134 mV and σ of 1.047 mV, so extraction widens σ by under 1%.

The 40 samples of the locked row are seeds 1 to 40, the first 40 of these 500, and the sign-off run at commit 40270ad gives each of them the same offset as this run. They have σ of 1.071 mV and mean ± 3σ from −2.910 to 3.517 mV. The 40 samples read σ 1.5% higher than the 500 do. That lies inside the 95% interval of a σ taken from 40 samples, 0.78 to 1.22 times the true σ.

## Exit status

`troic mc` exits with status 0 when the row is met and 1 when it is missed. It writes the report in both cases. `make mc` runs the statistics even when signoff sim fails, so that a missed limit still has its report, and then fails with the status of signoff sim.

signoff voids a run after an ngspice error or warning, and `troic mc` does not look for those. A report that a failed `make mc` wrote is therefore no result until you have read the lines of signoff sim above it.

## Error messages

`troic mc` refuses incomplete or unreadable samples before it writes anything. It prints `troic: error:` and the message, and exits with status 1.

| Message | Cause |
|---|---|
| `RUNS/spec/offset does not exist, so no sample was run` | signoff sim ran nothing, or RUNS names another folder |
| `FOLDER holds N of the M samples asked for; sample K has no run folder` | a sample is missing |
| `FOLDER holds N sample folders, more than the M asked for` | `--samples` differs from what signoff sim ran |
| `FOLDER is not the run folder of a mismatch sample` | a run without a seed, such as a plain run of the bench |
| `FOLDER holds samples of N conditions (...), not one` | the samples come from more than one corner or `--at` point |
| `the run folder FOLDER has no run.log, so its sample has no value` | ngspice never ran for the sample |
| `LOG holds no line 'vos_mv = number', so its sample has no value` | the run printed no value |
| `LOG line L is garbled: '...' is not 'vos_mv = number'` | a line that starts with `vos_mv` holds no single number |
| `LOG line L gives vos_mv = nan, which is not finite` | the value is nan or inf |
| `LOG prints vos_mv N times, and a sample gives one value` | the bench printed the figure more than once |
| `LOG shows N analysis temperatures, not one` | the log holds no analysis, or several |
| `the samples ran at N temperatures (...), not one` | the samples differ in temperature |
| `all N samples gave X, so mismatch did not act` | the runs had no mismatch models |
| `--samples takes 2 or more, not N` | a standard deviation needs two samples |
| `LIMITS holds N rows named ROW, not one` | the row is missing from the limits file |
| `the row ROW of LIMITS names no figure BENCH.NAME` | the row has no figure |
| `the row ROW of LIMITS has no max to judge the samples against` | the row has no max |
| `git cannot name the source commit: ...` | the command ran outside the repository |
