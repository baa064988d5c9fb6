# Class-AB conduction angle

`troic classab` evaluates the truncated-sinusoid model of a class-AB or class-C output device. The model comes from the doctoral thesis on a low-power, low-voltage 434 MHz CMOS transceiver working from 1 V, section 6.2.1. Each output device carries the current of equation 6.2, a sinusoid of peak IDmax cut off outside the half conduction angle Θ. `troic size` uses the same functions to set the output stage from a ratio of peak to quiescent current.

## Running the study

You give the half conduction angle or the ratio, and the peak drain current.

```
troic classab --theta 1.9 --ipeak 60u
troic classab --ratio 20 --ipeak 86u
```

| Option | Description |
|---|---|
| `--theta` | half conduction angle Θ in rad, over 0 and up to π |
| `--ratio` | ratio r of peak to quiescent current, 2 or more, in place of `--theta` |
| `--ipeak` | peak drain current IDmax, with an optional SPICE suffix and unit, such as `60u` or `60uA` |
| `--vdd` | supply for the output power, 1.2 V by default |

With `--ratio` the command takes Θ = arccos(−1/(r − 1)). A ratio under 2 has no conduction angle, because a truncated sinusoid idles at half its peak at most. The command refuses it, a Θ outside (0, π], a peak of zero or below and a value it cannot read, each with `troic: error:` and exit status 1.

## What it prints

| Figure | Source |
|---|---|
| ID0/IDmax, the mean | equation 6.4 |
| ID1/IDmax, the fundamental | equation 6.5 |
| ID0 and ID1 | the ratios times IDmax |
| Current at the output's zero crossing | IDmax·(−cos Θ)/(1 − cos Θ), or 0 below Θ = π/2 |
| Efficiency | equation 6.6, ID1/(2·ID0) |
| Output power | equation 6.7, VDD·ID1/2 |

The current at the zero crossing is the quiescent current of each output device in this model. Equation 6.7 assumes a load that swings by VDD, as the tuned load of the thesis does. A rail-to-rail buffer swings by about VDD/2, so its output power is lower.

Beside both ratios the command prints the same ratios from an FFT of equation 6.2 sampled at 4096 points, and their difference. The check passes when each difference is within 1e-4 of IDmax, and the command then exits with status 0. The FFT resolves Θ down to about 0.001 rad. Below that the pulse covers one sample or none, the check fails, and the command exits with status 1.

## Results

These figures come from the two commands above.

| Figure | Θ = 1.9 rad, IDmax = 60 uA | r = 20, IDmax = 86 uA |
|---|---|---|
| Θ | 1.9000 rad | 1.6235 rad |
| ID0/IDmax | 0.375382 | 0.327813 |
| ID1/IDmax | 0.530624 | 0.506816 |
| Largest difference from the FFT | 1.9e-8 | 1.9e-8 |
| ID0 | 22.52 uA | 28.19 uA |
| ID1 | 31.84 uA | 43.59 uA |
| Current at the zero crossing | 14.66 uA | 4.3 uA |
| Peak over zero-crossing current | 4.093 | 20 |
| Efficiency | 0.7068 | 0.7730 |
| Output power at 1.2 V | 19.1 uW | 26.15 uW |

Θ = 1.9 rad is the study example of the troic architecture. It idles at a quarter of its peak, so it cannot give the peak of 20 times the quiescent current that the specification's peak rows ask for. The design point is r = 20. There an output stage with 4.3 uA of quiescent current per device reaches a peak of 86 uA.

## Python functions

| Function | Returns |
|---|---|
| `classab.ratios(theta)` | ID0/IDmax and ID1/IDmax |
| `classab.theta_for_ratio(r)` | Θ for a ratio of peak to quiescent current |
| `classab.currents_for_peak(peak, theta)` | IDmax, ID0, ID1 and the quiescent current for a peak load current |
| `classab.crossing_ratio(theta)`, `efficiency(theta)`, `output_power(theta, peak, vdd)` | the other figures |
| `classab.fft_ratios(theta)` | both ratios from the FFT |

At the peak of the output one device carries IDmax and the other is off, so IDmax equals the peak load current.
