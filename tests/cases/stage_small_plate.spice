* pump_stage with a 0.99 um MIM plate, just under capm.1 (1.0 um)
.subckt pump_stage IN OUT CKA CKB A B MA MB PW NW VSS
XCA1 MA CKA sky130_fd_pr__cap_mim_m3_1 W=0.99 L=49.8 MF=1 m=1
.ends
.end
