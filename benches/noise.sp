* bb_buffer noise bench: input-referred noise of the unity-gain follower
*
* Runs a noise analysis from INP to OUT with the follower at mid-supply and
* prints the input-referred density at 1 kHz and 100 kHz, the rms noise from
* 10 Hz to 100 kHz, and the flicker corner, the first frequency at which the
* density falls through sqrt(2) times its 100 kHz value. The analysis
* touches top-level nets only, so the bench runs unchanged on the extracted
* netlist.
xdut vdd 0 inp out out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 dc {vdd/2} ac 1
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}

.control
* Noise from 10 Hz to 100 kHz
* KLU, which the sign-off configuration selects, runs no noise analysis, so
* this one runs on Sparse 1.3. On the extracted netlist ngspice finds the
* matrix singular at some wire nodes, and Sparse then spends minutes in gmin
* stepping, over 16 at fs, 85 °C. A shunt of 1 Tohm from every node to
* ground lets it solve the operating point at once, and it moved the figures
* at tt, 27 °C by under 0.3%.
set sweep = ( dec 20 10 100k )
option sparse
option rshunt = 1e12
noise v(out) vinp $sweep

* Frequency scale for the measures
* meas reads no noise plot, so an AC sweep over the same points lends its
* plot, and the spectrum is copied into it. Both sweeps take their points
* from one list, because meas pairs the copy with the AC scale by index.
option klu
ac $sweep
let vn_rms_uv = noise2.inoise_total * 1e6
let en_nv = noise1.inoise_spectrum * 1e9
let frequency_khz = real(frequency) / 1e3

* Spot densities
* A measure finds no interval at the last point of a sweep, so the 100 kHz
* density is read as the last point.
meas ac en_1k_nv find en_nv at = 1e3
let en_100k_nv = en_nv[length(en_nv) - 1]

* Flicker corner
let corner_nv = sqrt(2) * en_100k_nv
meas ac fc_khz find frequency_khz when en_nv = corner_nv fall = 1
print en_100k_nv
print vn_rms_uv
.endc
.end
