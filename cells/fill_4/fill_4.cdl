* fill_4: filler slice, 4 sites, rails and nwell only
.subckt fill_4 VGND VPWR
.ends fill_4
