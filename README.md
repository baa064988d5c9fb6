# troic

troic sizes analog CMOS blocks by the inversion coefficient. It lays the blocks out from the IHP SG13G2 kit's own device cells and hands the layout and its schematic to sign-off. Its first block is bb_buffer, a microwatt class-AB rail-to-rail buffer for 1.2 V. The theory comes from the doctoral thesis on a low-power, low-voltage 434 MHz CMOS transceiver working from 1 V.

## Quick start

You need two commands in a fresh clone.

```
make        # sets up .venv, fits the devices, sizes bb_buffer, checks its operating point, lays it out and runs the sign-off
make test   # sets up .venv, fits the devices if they are not fitted yet and runs the unit tests
```

Both create the Python environment in `.venv` on first use. Everything they write goes under `build/`.

## Unit tests

`make test` runs pytest with one pytest-xdist worker for each usable core. Each worker takes whole test modules, so that a module's fixtures, such as the sizing of the sizing tests, are made once. The layout tests share one set of leaf cells between the workers. Set `TEST_JOBS` to use fewer workers, as in `make test TEST_JOBS=2`.

| Cores | Command | pytest wall time | Load average of the machine |
|---|---|---|---|
| 2 | `taskset -c 0,1 make test` | 213 s and 234 s | 6 to 9 |
| 3 | `taskset -c 0,1,2 make test` | 227 s | 8 to 9 |

These runs were made at commit 45ab415, with `--durations=10` added, on a machine that ran other work at the same time. Each ended with 630 passed and 3 expected failures. The 2-core runs keep within the 5 minutes that the troic architecture, section CI, allows the unit tests. At commit fc35358, where pytest ran in one process, `taskset -c 0,1 .venv/bin/pytest -q` took 521 s and 530 s. The sizing tests run on one worker and take most of the time, so more cores shorten the run little.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 | troic itself, with numpy, scipy, spicelib, gdstk, klayout and matplotlib from PyPI |
| KLayout | the kit's PCells, run as `klayout -zz -r` |
| IHP SG13G2 kit | device cells, models and rule decks, found under `PDK_ROOT` |
| Magic and Netgen | extraction and LVS inside `signoff` |
| ngspice | the device fit, the gm/ID check, the op check and the benches inside `signoff`; troic starts it and reads its raw files through spicelib |
| `signoff` | the project's sign-off command |

`signoff run signoff/bb_buffer.toml` is the sign-off. Only a run whose last line is `SIGNOFF PASS` signs a design off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`. Such a design is not signed off.

## What is built

| Stage | Command | Status |
|---|---|---|
| Device fit | `troic fit --device ... --corner ... --temp ...` | built; `make fit` writes the 30 tables under `build/lut` |
| gm/ID check | `troic check gmid` | built; `make` runs it at all five corners |
| Class-AB study | `troic classab --theta 1.9 --ipeak 60u` | built; checks equations 6.4 and 6.5 against an FFT |
| Distortion study | `troic distort diffpair --region weak` | built; recomputes Table A.2 and compares within 3% |
| Sizing of bb_buffer | `troic size amp specs/bb_buffer.toml` | built; `make size` writes the device table, the netlists and the sizing report under `build/` |
| op, loop, swing and offset benches | `signoff run signoff/bb_buffer.toml` | built; run on the extracted netlist of the layout at all 15 corner-temperatures, the offset bench with 40 mismatch samples at tt; every bench reads only nets and supply currents; the op and loop benches take the follower at mid-supply with INP driven from an ideal voltage source, and the guide Benches of bb_buffer (section Results) says where the loop and supply-current figures do not hold |
| psrr, cmrr, noise and cmgm benches | `signoff run signoff/bb_buffer.toml` | built; run on the extracted netlist at all 15 corner-temperatures, each with a second method at tt, 27 °C in `make test`; psrr_vdd, psrr_vss and gm_flatness are measured and missed, and the cmrr and noise figures are recorded without a limit |
| Input stage over the common mode | `troic size amp specs/bb_buffer.toml` | built; predicts the tail's split, the pairs' gm, the division at the folding nodes, Gm and the ends of the hand-over from 0 to VDD in 25 mV steps at every point |
| Operating-point check of bb_buffer | `troic check op` | built; `make` runs it at all 15 corner-temperatures on the schematic and fails on a stack device out of saturation |
| Layout of bb_buffer | `troic layout amp` | built; writes `build/gds/{cell}.gds` for the thirteen leaf cells, which hold every device of the device table, and `build/gds/bb_buffer.gds`, the placed and routed top level |
| Ring and dummy check | `troic check layout GDS ...` | built; `make` runs it on every leaf cell with MOS rows |
| DRC, LVS and extraction of the leaf cells and the top level | `signoff run signoff/bb_buffer.toml` | passing |
| Capacitance check of nodes A and B | `troic check nodes NETLIST --net A --net B` | built; a command bench of the sign-off reads the extracted netlist, and both rows are met |
| Offset over 500 mismatch samples | `make mc` | built; runs the offset bench on the extracted netlist and writes `runs/mc_offset.md`, described in the guide Offset over mismatch samples |
| Planted faults of the fit and the class-AB study | `signoff run signoff/bb_buffer.toml` | caught by the gm/ID check and the class-AB test |
| Planted faults of the Miller capacitors and the output PMOS | `signoff run signoff/bb_buffer.toml` | both faults remake the netlists and the layout; the quarter Miller capacitor is caught by the phase margin row; the half-width MPOUT is not caught, as the troic architecture expects, because the extracted netlist with half of MPOUT still meets swing_high |
| The step, classab and startup benches, views, datasheet | | not built yet |

The gm/ID check holds its 10% limit at every grid length down to 0.13 um, so `width_for` refuses no length inside the fit's range of 0.13 to 10 um.

`signoff/pending` lists every row, cell, bench, view and fault that is not built or not met yet. CI prints it after each run. See `doc/fit.md` for the device fit and its Python API, `doc/classab.md` for the class-AB study, `doc/distortion.md` for the distortion study, `doc/sizing.md` for the sizing of bb_buffer, `doc/benches.md` for its benches, the op check and their results, `doc/layout.md` for the layout of the leaf cells and the top level and `doc/design_review.rst` for the findings of the design review.

## Repository

| Path | Contents |
|---|---|
| `src/troic/` | the package; `fit.py` and `device.py` hold the fit and its API, `checks/` the project's own checks, `layout/` the PCell bridge and the generators |
| `specs/` | specification files that `troic size` reads |
| `cells/` | schematic netlists of the cells, written by `troic size` and committed; signoff's rebuilt check holds them equal to `build/cells` |
| `benches/` | ngspice decks that signoff runs, one per bench |
| `signoff/` | `bb_buffer.toml`, the locked `bb_buffer.limits.toml` and `pending` |
| `tests/` | pytest tests; `tests/cases` holds the project's own inputs, `tests/fixtures` data taken from elsewhere (the values of Table A.2), `tests/faults` the planted-fault patches |
| `runs/` | generated reports that are committed, such as the mismatch report of `make mc` |
| `doc/` | user guide pages; `doc/fit_figures.py` makes the figure and tables of `doc/fit.md` |
| `.ci/run` | the CI script |

`signoff/bb_buffer.limits.toml` is the locked specification. It is a copy of the project's lock and is never edited.
