* fill_3: filler slice, 3 sites, rails and nwell only
.subckt fill_3 VGND VPWR
.ends fill_3
