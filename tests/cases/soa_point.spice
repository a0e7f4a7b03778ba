** xschem-style netlist of the SOA hand-calculation point
.subckt soa_point ND NG NS PW PD PG PS NW T Z Y VSS
*.PININFO ND:B NG:B NS:B PW:B PD:B PG:B PS:B NW:B T:B Z:B Y:B VSS:B
x1 ND NG NS PW PD PG PS NW T Z VSS soa_leaf
XR2 Z Y VSS sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
.ends

* leaf of the point, one level down
.subckt soa_leaf D G S PW PD PG PS NW T Z VSS
XMN1 D G S PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 PD PG PS NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 T MID sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XR1 MID Z VSS sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
.ends
.end
