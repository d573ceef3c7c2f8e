+ sb=0.265 sd=0.28
.SUBCKT sky130_fd_sc_hdll__netlist_orphan A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS sky130_fd_sc_hdll__netlist_orphan
