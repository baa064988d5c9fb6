* noise_follower_peak: the noisy stand-in with a noise peak above its corner
*
* As noise_follower, with the noise of RPEAK across a tank that resonates at
* 30 kHz with a Q of 5 added to OUT. The density falls below sqrt(2) times
* its 100 kHz value near 5 kHz, rises above it on the peak and falls again
* above 30 kHz, so the flicker corner is the first of three crossings.
.subckt bb_buffer VDD VSS INP INN OUT
rnoise INP X 100k rflicker
icurrent X VSS 1u
ecopy OUT SUM X VSS 1
rpeak PEAK VSS 1meg
lpeak PEAK VSS 1.0616
cpeak PEAK VSS 26.526p
epeak SUM VSS PEAK VSS 1
rinn INN VSS 1meg
.model rflicker r (kf=1e-9 af=2)
.ends bb_buffer
