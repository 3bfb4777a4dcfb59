* cfg_latch_1: configuration latch, written through a transmission gate while its feedback is off
* Q follows D while WE is high and holds while WE is low. Q and Q_N are buffered
* outside the storage loop. Pull-downs return to gcfg; VGND only passes through.
.subckt cfg_latch_1 D WE Q Q_N VGND VNB VPB VPWR gcfg
* write-enable inverter
XMN0 web WE gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 web WE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input transmission gate
XMN1 D WE x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 D web x VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* forward inverter
XMN2 xb x gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked feedback inverter, off while WE is high
XMN3 fn xb gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 x web fn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 fp xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 x WE fp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
XMN5 Q xb gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 Q xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 Q_N x gcfg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q_N x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends cfg_latch_1
