* Deliberately broken test input: mux2_tg with its output pull-up gate tied to VPWR, so Y never rises
.subckt mux2_tg A0 A1 S Y VGND VNB VPB VPWR

* select inverter
X3 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* transmission gates
X0 A0 sb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 A0 S m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 m S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 m sb A1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output buffer, pull-up held off
X1 VGND m mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 VPWR m mb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 Y mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 Y VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends mux2_tg
