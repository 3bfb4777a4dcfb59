* tap_cfg_1: n-tap to VPWR and p-tap to gcfg, no devices
* Legal only under the substrate-cut marker, where the p-tap holds the configuration
* column's own substrate. VGND only passes through.
.subckt tap_cfg_1 VGND VPWR gcfg
.ends tap_cfg_1
