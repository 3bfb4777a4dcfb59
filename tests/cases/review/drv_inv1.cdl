* drv: the kit's sky130_fd_sc_hd__inv_1 used as the driver of A0
* The run script must also include the kit's sky130_fd_sc_hd.spice.
.subckt drv A Y VGND VNB VPB VPWR
X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.ends drv
