* noise_follower: a noisy unity-gain stand-in for bb_buffer in the noise bench test
*
* OUT copies the node X through an ideal voltage source. RNOISE carries 1 uA
* from INP to X, so its noise at X is the white 4kT*R and the flicker
* KF*I^AF/f*R^2 of its model, with the corner near 6 kHz.
* tests/test_noise.py works out the bench's figures of these values in
* closed form.
.subckt bb_buffer VDD VSS INP INN OUT
rnoise INP X 100k rflicker
icurrent X VSS 1u
ecopy OUT VSS X VSS 1
rinn INN VSS 1meg
.model rflicker r (kf=1e-9 af=2)
.ends bb_buffer
