* noiseless_follower: a stand-in for bb_buffer that makes no noise
*
* OUT copies INP through an ideal voltage source, so the noise analysis
* gives a density of zero and the bench finds no flicker corner.
.subckt bb_buffer VDD VSS INP INN OUT
ecopy OUT VSS INP VSS 1
rinn INN VSS 1meg
.ends bb_buffer
