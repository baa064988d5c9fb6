# Device fit

`troic fit` sweeps the kit's two low-voltage devices, sg13_lv_nmos and sg13_lv_pmos, in batch ngspice and fits the EKV model to every sweep. It writes one lookup table per device, corner and temperature. The class `troic.Device` reads a table and sizes a device from its inversion coefficient IC. The troic architecture, section Fit, describes the design behind it.

## Running the fit

You make every table of the project with one command.

```
troic fit --device sg13_lv_nmos sg13_lv_pmos --corner mos_tt mos_ss mos_ff mos_sf mos_fs --temp -40 27 85
```

`make fit` runs the same command. Each table lands in `build/lut/<device>/<corner>_<temp>.json` with its arrays in `<corner>_<temp>.npz` beside it, for example `build/lut/sg13_lv_nmos/mos_tt_27.json`. The decks, logs and raw files of each table stay in `build/lut/runs/<device>_<corner>_<temp>/`.

| Option | Description |
|---|---|
| `--device` | sg13_lv_nmos, sg13_lv_pmos or both |
| `--corner` | one or more of mos_tt, mos_ss, mos_ff, mos_sf and mos_fs |
| `--temp` | one or more temperatures in °C, from -55 to 150 |
| `--build` | build folder, `build` by default |
| `--jobs` | ngspice runs at once, 1 or more, the usable core count by default |

troic fits every combination of the devices, corners and temperatures you name. You need ngspice on `PATH` and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`.

### Errors

troic prints each error as `troic: error: ...` and exits with status 1.

| Cause | What you get |
|---|---|
| Unknown device, such as nokit | `unknown device 'nokit'` with the list of known devices |
| Unknown corner | `unknown corner` with the kit's five MOS corners |
| Temperature outside the range | `temperature ... is outside -55 to 150 °C` |
| `PDK_ROOT` unset, or the kit incomplete under it | `PDK_ROOT is not set`, or the kit file that is missing |
| ngspice not on `PATH` | `ngspice is not on PATH` |
| A failed ngspice run | `ngspice failed in` or `ngspice did not finish within`, with the run folder and the lines of its log that report trouble |
| A sweep that cannot be fitted | the device, corner, temperature, length and finger width, and the reason |

troic checks the request, the kit and ngspice before it starts any run, so the first five errors write no table. A table is written only after its sweeps and its fit have passed. A failed run or fit therefore writes no table for that request, and no further table starts after it.

## What the fit does

### Sweep grid

Each device is a single finger at every point of this grid.

| Quantity | Values |
|---|---|
| Length L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.5, 2, 3, 5, 7 and 10 um |
| Finger width | 0.15, 0.3, 0.5, 1, 2, 5 and 10 um |
| VSB | 0, 0.3 and 0.6 V |
| Gate sweep | VGS from -0.2 to 1.2 V in 5 mV steps, at \|VDS\| = 0.6 V and each VSB |
| Drain sweep | VDS from 0 to 1.2 V in 10 mV steps, at IC 0.1, 1 and 10 and VSB = 0 |

The PMOS is swept with every voltage reversed. The tables and the API hold magnitudes. The gate sweep starts at -0.2 V rather than 0 V because at ff and 85 °C an NMOS at IC = 0.01 needs a VGS near 0 V.

### Model

With IC = ID/IS and UT = kT/q at the sweep temperature, troic fits

```
gm·n·UT/ID = (sqrt((λc·IC + 1)² + 4·IC) − 1) / (IC·(λc·(λc·IC + 1) + 2))
```

At λc = 0 this is the long-channel EKV relation 2/(1 + sqrt(1 + 4·IC)). The term λc lowers gm/ID in strong inversion, as velocity saturation does in a short channel.

The fit runs by least squares on log(gm/ID) against ID, over IC from 0.01 to 30, on the gate sweep at VSB = 0. The window moves with IS, so the fit repeats with the window of each new IS until the window holds the same points twice, at most four times. troic fits the 91 sweeps of a table together by Levenberg-Marquardt, with the Jacobian of the EKV expression worked out in closed form, each sweep to a tolerance of 1e-12 on its parameters and its cost. It keeps n, IS and λc inside loose bounds, λc at zero or above. At L = 0.13 um the NMOS cost can hold two minima in λc, and the fit keeps the one that its path from λc = 0 reaches. It starts n from the weak-inversion plateau of gm/ID and IS from the point where gm/ID falls to half that plateau. Points under 1 pA, and points where gm/ID exceeds 1/UT, are dropped before the fit because PSP's gm/ID there follows leakage, not the channel.

For each length and finger width the table keeps these results.

| Result | Meaning |
|---|---|
| n | slope factor |
| IS per square | IS·L/W in A |
| λc | velocity-saturation term, bounded to 0 to 5 |
| VT0 | VGS where IC = (ln 2)², that is where the pinch-off voltage is zero |
| rms and largest error | relative gm/ID error of the fit inside the window |

### Finger width

The kit's model is not width-invariant. IS per square changes with the finger width, differently for each device, as the tables below show. troic therefore keeps every parameter as a function of length and finger width, and interpolates between grid points in log L and log finger width.

`width_for` returns the total width with its finger count and finger width. Without a finger width it takes as few fingers as keep each finger within the widest swept finger, and it takes IS at that finger width. A replica passes its main device's finger width. The finger count is then rounded, and the IC it returns moves with the rounding. Finger widths are drawn on a 10 nm grid.

### Body effect

The long-channel formula VG = VT0 + n·(VS + VP(IC)), with n fitted at VSB = 0, misses VGS under body bias by tens of millivolts (see Check results). `vgs` therefore reads the swept currents instead of using the formula. At each of the three swept VSB it finds the gate voltage that carries IC·IS, and it puts a parabola through the three values to read VGS at your VSB. The table also keeps the threshold at each swept VSB as `vt_body`, read at the same current as VT0.

### Output conductance

`gds` at the VDS of the gate sweeps comes from those sweeps and so covers the whole IC window. At any other VDS it comes from the drain sweeps, which limits IC to the three swept values and the span between them. troic interpolates there in log IC. Both sources hold VSB = 0 and give gds/ID, which troic scales by your current.

### Table layout

A table is two files. `<corner>_<temp>.json` holds the request, the grid and the fitted parameters, and `<corner>_<temp>.npz`, a NumPy archive, holds the swept arrays. troic writes the archive first and the JSON last, so a JSON on disk always has its archive.

| Key | File | Contents |
|---|---|---|
| `format`, `written_by` | JSON | table format and the command that wrote it |
| `device`, `corner`, `temp`, `ut` | JSON | the request and UT in V |
| `grid` | JSON | the swept lengths, finger widths, VSB values, sweeps and the IC window |
| `fit` | JSON | grids [length][finger width] of `n`, `is_square`, `vt0`, `lambda_c`, `rms_error` and `max_error`, and `vt_body` [length][finger width][VSB] |
| `arrays` | JSON | the name of the archive |
| `sweep_ids`, `sweep_gm` | archive | [VSB][length][finger width][gate point] |
| `sweep_gds` | archive | [length][finger width][gate point] at VSB = 0 |
| `drain_vgs` | archive | [length][finger width][IC] |
| `drain_ids`, `drain_gds` | archive | [length][finger width][IC][drain point] |

`troic.device.read_table` reads both files into one dictionary, with the arrays under `sweep` and `drain`.

## Python API

`troic.Device.load` reads an existing table and `troic.Device.fit` runs the fit for one table first. All values are in SI units.

```python
import troic

nmos = troic.Device.load("sg13_lv_nmos", "mos_tt", 27, build="build")
size = nmos.width_for(ic=0.3, id=1e-6, l=0.5e-6)
print(size)                                         # W, fingers, finger width, L, IC and ID
gain = nmos.gm_over_id(size.ic, size.l, size.finger_width)
gate = nmos.vgs(size.ic, size.l, vsb=0.2, finger_width=size.finger_width)

pmos = troic.Device.fit("sg13_lv_pmos", "mos_ff", 85)   # sweeps, fits and writes the table
```

| Method | Returns |
|---|---|
| `width_for(ic, id, l, finger_width=None)` | a `Size` with `w`, `l`, `fingers`, `finger_width`, `ic` and `id` |
| `ic_for(w, l, id, fingers=1)` | IC of a device of total width `w` |
| `gm_over_id(ic, l, finger_width=1e-6)` | gm/ID in 1/V from the fitted n and λc |
| `vgs(ic, l, vsb=0, finger_width=1e-6)` | \|VGS\| in V, read off the swept currents |
| `vdsat(ic)` | VDSsat = UT·(2·sqrt(IC + 0.25) + 3) in V |
| `gds(id, l, ic, vds=0.6, finger_width=1e-6)` | output conductance in S |
| `is_square(l, finger_width=1e-6)` | IS per square in A |
| `slope(l, finger_width=1e-6)` | n |
| `threshold(l, finger_width=1e-6)` | VT0 in V |

The methods refuse a length, finger width or VSB outside the sweep grid and an IC outside the fit window with a `RangeError` that names the range. troic never extrapolates. `width_for` also refuses a size whose fingers would be narrower than the grid. A missing or garbled table, or one of another format, raises a `TableError`.

## Fitted parameters

These tables and the figure come from the `troic fit` command above, followed by `.venv/bin/python doc/fit_figures.py`. The script writes the figure and prints the tables. Both hold mos_tt at 27 °C.

The first two tables give each device in a 1 um finger.

sg13_lv_nmos

| L (um) | n | IS per square (uA) | VT0 (V) | λc |
|---|---|---|---|---|
| 0.13 | 1.430 | 0.584 | 0.447 | 0.000 |
| 0.18 | 1.332 | 0.594 | 0.382 | 0.000 |
| 0.25 | 1.280 | 0.630 | 0.335 | 0.000 |
| 0.35 | 1.252 | 0.673 | 0.303 | 0.000 |
| 0.5 | 1.234 | 0.705 | 0.279 | 0.000 |
| 0.7 | 1.223 | 0.727 | 0.262 | 0.000 |
| 1 | 1.216 | 0.744 | 0.249 | 0.000 |
| 1.5 | 1.212 | 0.758 | 0.237 | 0.000 |
| 2 | 1.210 | 0.766 | 0.230 | 0.000 |
| 3 | 1.209 | 0.775 | 0.221 | 0.000 |
| 5 | 1.209 | 0.783 | 0.212 | 0.000 |
| 7 | 1.209 | 0.788 | 0.207 | 0.000 |
| 10 | 1.210 | 0.793 | 0.202 | 0.000 |

sg13_lv_pmos

| L (um) | n | IS per square (uA) | VT0 (V) | λc |
|---|---|---|---|---|
| 0.13 | 1.452 | 0.352 | 0.432 | 0.129 |
| 0.18 | 1.364 | 0.268 | 0.409 | 0.099 |
| 0.25 | 1.302 | 0.244 | 0.391 | 0.091 |
| 0.35 | 1.260 | 0.237 | 0.378 | 0.091 |
| 0.5 | 1.231 | 0.234 | 0.368 | 0.092 |
| 0.7 | 1.214 | 0.233 | 0.361 | 0.092 |
| 1 | 1.203 | 0.232 | 0.355 | 0.090 |
| 1.5 | 1.197 | 0.230 | 0.351 | 0.087 |
| 2 | 1.194 | 0.229 | 0.348 | 0.084 |
| 3 | 1.193 | 0.228 | 0.346 | 0.081 |
| 5 | 1.192 | 0.226 | 0.345 | 0.078 |
| 7 | 1.192 | 0.225 | 0.344 | 0.076 |
| 10 | 1.192 | 0.224 | 0.344 | 0.074 |

The NMOS in a 1 um finger needs no λc at any length. Its short-channel behaviour shows in n instead. The PMOS keeps a λc at every length, even at 10 um, so there λc takes up more than velocity saturation.

IS per square changes with the finger width. At L = 1 um it rises slowly with the finger width for the NMOS and falls for the PMOS.

| Finger width (um) | sg13_lv_nmos IS per square (uA) | sg13_lv_pmos IS per square (uA) |
|---|---|---|
| 0.15 | 0.735 | 0.302 |
| 0.3 | 0.728 | 0.268 |
| 0.5 | 0.730 | 0.250 |
| 1 | 0.744 | 0.232 |
| 2 | 0.754 | 0.219 |
| 5 | 0.765 | 0.209 |
| 10 | 0.774 | 0.205 |

λc depends on the finger width too. At L = 0.13 um the NMOS takes a λc only in the narrowest finger.

| Finger width (um) | sg13_lv_nmos λc | sg13_lv_pmos λc |
|---|---|---|
| 0.15 | 0.280 | 0.153 |
| 0.3 | 0.000 | 0.106 |
| 0.5 | 0.000 | 0.121 |
| 1 | 0.000 | 0.129 |
| 2 | 0.000 | 0.133 |
| 5 | 0.000 | 0.133 |
| 10 | 0.000 | 0.133 |

The largest relative gm/ID error of the fit inside the window lies at the shortest length for both devices. The last two columns cover all 15 tables of each device.

| Device | Largest at tt, 27 °C (%) | Where | Largest over all corners and temperatures (%) | Where |
|---|---|---|---|---|
| sg13_lv_nmos | 6.5 | 0.13 um, finger 2 um | 9.6 | mos_ff, 85 °C, 0.13 um, finger 0.15 um |
| sg13_lv_pmos | 2.1 | 0.13 um, finger 10 um | 4.2 | mos_ss, -40 °C, 0.13 um, finger 10 um |

The figure plots the ngspice sweeps as gm·n·UT/ID against IC, each with its own fitted n and IS, beside the fitted curves. Both devices at L = 1 um in a 1 um finger follow the long-channel curve closely. The NMOS at L = 0.13 um in a 0.15 um finger falls below it in strong inversion, and its fitted λc follows the fall.

![gm·n·UT/ID against IC for sg13_lv_nmos and sg13_lv_pmos at mos_tt, 27 °C](fit_gmid.svg)

## gm/ID check

`troic check gmid`, or `make check-gmid`, tests the sizes that `width_for` returns against ngspice. It reads the 27 °C tables of all five corners. For each device, corner and grid length it sizes three devices at IC 0.1, 0.3, 1, 3 and 10.

| Size | Drawn as |
|---|---|
| replica | two fingers of 0.15 um |
| single | one finger of about 2 um |
| wide | about 25 um in three fingers |

The check biases each device in ngspice at its current with |VDS| = 0.6 V. It steps the gate voltage until the current is within 0.1% of the request. Then it compares ngspice's gm/ID with `gm_over_id`. Every point must lie within 10%. A point outside fails the check, and a size that `width_for` refuses is listed but not judged. The check prints the largest error of each length and IC per device and corner, and ends with PASS or FAIL. `--corner` limits it to the corners you name.

## Check results

The gm/ID check passes at all five corners with no miss and no refused size. The figures below come from `troic check gmid` on the tables that `make fit` wrote. Each cell gives the largest error of the 195 sizes of that device and corner, and where it lies.

| Corner | sg13_lv_nmos (%) | Where | sg13_lv_pmos (%) | Where |
|---|---|---|---|---|
| mos_tt | +6.24 | L = 0.13 um, IC = 1, single | −1.65 | L = 0.13 um, IC = 0.3, wide |
| mos_ss | +4.99 | L = 0.13 um, IC = 1, single | −2.02 | L = 0.13 um, IC = 0.3, wide |
| mos_ff | +6.41 | L = 0.13 um, IC = 1, single | −1.37 | L = 0.18 um, IC = 0.3, wide |
| mos_sf | +5.63 | L = 0.13 um, IC = 1, single | −1.49 | L = 0.13 um, IC = 0.3, wide |
| mos_fs | +6.36 | L = 0.13 um, IC = 1, single | −1.81 | L = 0.13 um, IC = 0.3, wide |

From L = 0.5 um up every error lies within 1.2%. The check runs at 27 °C only. The fit itself reaches an error of 9.6% for the NMOS at L = 0.13 um in a 0.15 um finger at ff, 85 °C, so a short, narrow NMOS at 85 °C has little margin left against the 10% limit.

The body-effect test of `make test` biases devices at L = 0.3, 1 and 4 um, IC 0.1, 1 and 10, with VSB = 0.5 V, at every corner and 27 °C. L = 0.3 um lies between grid lengths. The test prints its figures when you run it as `.venv/bin/pytest -s -k body tests/test_fit.py`.

| Prediction of \|VGS\| at VSB = 0.5 V | sg13_lv_nmos (mV) | sg13_lv_pmos (mV) |
|---|---|---|
| `vgs`, judged against 10 mV | 0.0 to +2.3 | +0.1 to +0.6 |
| Long-channel formula, printed only | +25.9 to +83.2 | −10.5 to +74.1 |

The formula errs most at L = 0.3 um and at the fast corners.
