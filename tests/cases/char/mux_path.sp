* mux2_tg A0 to Y into a second mux2_tg
* The test fills in the .param values below and writes models.spi and cells.spi beside its copy.
.include models.spi
.include cells.spi

* path point
.param vdd = 1.8
.param slew = 0.1n
.param load = 4f

* input edges, straight ramps lasting a 20 to 80 percent transition over 0.6
.param ramp = {slew / 0.6}
.param rise_at = 0.2n
.param fall_at = 2.5n
.param stop = 5n

* supplies and input
vvpwr vpwr 0 {vdd}
va0 a0 0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)

* slices, ports A0 A1 S Y VGND VNB VPB VPWR, with A1 and S low as in mux_path.v
xfirst a0 0 0 mid 0 0 vpwr vpwr mux2_tg
xsecond mid 0 0 y 0 0 vpwr vpwr mux2_tg
cload y 0 {load}

.tran 1p {stop} 0 2p
.meas tran rise_delay trig v(a0) val = {0.5 * vdd} rise = 1 targ v(y) val = {0.5 * vdd} rise = 1
.meas tran fall_delay trig v(a0) val = {0.5 * vdd} fall = 1 targ v(y) val = {0.5 * vdd} fall = 1
.meas tran y_before_fall find v(y) at = {fall_at - 10p}
.meas tran y_end find v(y) at = {stop - 10p}
.end
