* buffer with pins of its own names, for the characteriser's pin test
.subckt buf_t I Z VDD VSS NW PW
X0 m I VSS PW sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 m I VDD NW sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
X2 Z m VSS PW sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Z m VDD NW sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
