** a cell with a 1.8 V core NMOS, which the rating table does not rate
.subckt soa_two A B IN OUT PW NW
XMN1 A B IN PW sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
.end
