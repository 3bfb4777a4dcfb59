* tile12: acceptance array of twelve slices in three rows (N, FS, N)
* Written as source from the tile's floorplan in the tile guide, not from the generator's table.
* The configuration column lies under the substrate-cut marker, so the body (VNB) of every
* cfg_latch_1 is the marked substrate, which tap_cfg_1 ties to gcfg. Every other slice's
* body is the common substrate on VGND. Rows 1 and 2 share one nwell band, and row 3 has
* its own, tapped by tap3 alone. lut1 and sb2 hold mux2_tg until mux4_tg_buf and sb_mux4
* are drawn.
.subckt tile12 latch1_D latch1_WE lut1_A0 lut1_A1 lut1_S latch2_D latch2_WE sb2_A0 sb2_A1
+ sb2_S latch3_D latch3_WE mux3_A0 mux3_A1 mux3_S latch1_Q latch1_Q_N lut1_Y latch2_Q
+ latch2_Q_N sb2_Y latch3_Q latch3_Q_N mux3_Y VGND VPWR gcfg
* row 1, N
Xtapc1 VGND VPWR gcfg tap_cfg_1
Xlatch1 latch1_D latch1_WE latch1_Q latch1_Q_N VGND gcfg VPWR VPWR gcfg cfg_latch_1
Xtap1 VGND VPWR tap_1
Xlut1 lut1_A0 lut1_A1 lut1_S lut1_Y VGND VGND VPWR VPWR mux2_tg
* row 2, FS
Xtapc2 VGND VPWR gcfg tap_cfg_1
Xlatch2 latch2_D latch2_WE latch2_Q latch2_Q_N VGND gcfg VPWR VPWR gcfg cfg_latch_1
Xtap2 VGND VPWR tap_1
Xsb2 sb2_A0 sb2_A1 sb2_S sb2_Y VGND VGND VPWR VPWR mux2_tg
* row 3, N
Xfill3 VGND VPWR fill_3
Xlatch3 latch3_D latch3_WE latch3_Q latch3_Q_N VGND gcfg VPWR VPWR gcfg cfg_latch_1
Xtap3 VGND VPWR tap_1
Xmux3 mux3_A0 mux3_A1 mux3_S mux3_Y VGND VGND VPWR VPWR mux2_tg
.ends tile12
