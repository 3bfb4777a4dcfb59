* mux2_unbuf: mux2_tg without output buffer, Y is the transmission-gate node m
.subckt mux2_unbuf A0 A1 S Y VGND VNB VPB VPWR
* select inverter
XMN0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* transmission gates
XMN1 A0 sb Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 A0 S Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 A1 S Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 A1 sb Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends mux2_unbuf
