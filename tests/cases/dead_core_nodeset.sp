* Dead state of bb_buffer's bias core as a .nodeset: the PMOS mirror's gate
* VBP at VDD and the core's NMOS side and the start-up node at VSS
.nodeset v(xdut.vbp)=1.2 v(xdut.n1)=0 v(xdut.ns)=0 v(xdut.su)=0 v(xdut.xbias_core.x1)=0 v(xdut.xbias_core.x2)=0
