* stand-in inverter for the stress deck, kept in a .lib section like the kit's cells
.lib cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
xn VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.endl cells
