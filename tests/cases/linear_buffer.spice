* linear_buffer: a linear stand-in for bb_buffer in the loop probe test
*
* Two transconductance stages with a pole each. The output has 10 kohm to
* VSS, and INN 20 kohm and 3 pF to VSS, so that both sides of the probe's
* break have a finite impedance. tests/test_benches.py works out the loop
* gain of these values in closed form.
.subckt bb_buffer VDD VSS INP INN OUT
gfirst VSS first INP INN 10u
rfirst first VSS 10meg
cfirst first VSS 100p
gsecond VSS OUT first VSS 10m
routput OUT VSS 10k
rinput INN VSS 20k
cinput INN VSS 3p
.ends bb_buffer
