** a cell that instantiates a subcircuit defined nowhere in the file
.subckt soa_two A B IN OUT PW NW
XMN1 A B IN PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XU1 A B level_shifter
.ends
.end
