** a cell whose leaf holds an ideal resistor
.subckt soa_two A B IN OUT PW NW
x1 A B IN soa_leaf
.ends
.subckt soa_leaf A B IN
XMN1 A B IN 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
R1 A IN 1k
.ends
.end
