* fill_2: filler slice, 2 sites, rails and nwell only
.subckt fill_2 VGND VPWR
.ends fill_2
