* mux2_tg: Y = S ? A1 : A0 through transmission gates, select inverter inside, buffered output
.subckt mux2_tg A0 A1 S Y VGND VNB VPB VPWR
* select inverter
XMN0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* transmission gates
XMN1 A0 sb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 A0 S m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 A1 S m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 A1 sb m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output buffer
XMN3 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Y mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends mux2_tg
