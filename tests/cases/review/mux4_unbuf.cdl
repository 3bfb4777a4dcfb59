* mux4_unbuf: 4:1 tree of two mux2_unbuf levels, no output buffer
.subckt mux4_unbuf A0 A1 A2 A3 S0 S1 Y VGND VNB VPB VPWR
* first level
XL0 A0 A1 S0 n01 VGND VNB VPB VPWR mux2_unbuf
XL1 A2 A3 S0 n23 VGND VNB VPB VPWR mux2_unbuf
* second level
XL2 n01 n23 S1 Y VGND VNB VPB VPWR mux2_unbuf
.ends mux4_unbuf
