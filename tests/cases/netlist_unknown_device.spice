.subckt sky130_fd_sc_hd__netlist_resistor A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
R0 Y VGND 10k
.ends
