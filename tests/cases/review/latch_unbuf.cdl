* cfg_latch_unbuf: cfg_latch_1 without output inverters, Q is storage node x and Q_N is xb
.subckt cfg_latch_unbuf D WE Q Q_N VGND VNB VPB VPWR gcfg
* write-enable inverter
XMN0 web WE gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 web WE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input transmission gate
XMN1 D WE Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 D web Q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* forward inverter
XMN2 Q_N Q gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked feedback inverter
XMN3 fn Q_N gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Q web fn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 fp Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 Q WE fp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cfg_latch_unbuf
