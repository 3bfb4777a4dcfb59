* tap_1: n-tap to VPWR and p-tap to VGND, no devices
.subckt tap_1 VGND VPWR
.ends tap_1
