** netlist of one bleeder segment, one substrate NMOS and one PMOS in its n-well
.subckt provisional_cell IN OUT NA VSS
XR1 IN OUT VSS sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XM2 OUT IN NA NA sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 m=1
.ends
