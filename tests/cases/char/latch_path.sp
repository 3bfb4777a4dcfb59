* cfg_latch_1 D to Q into mux2_tg A1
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
vd d 0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)

* latch held open and mux selecting A1, as in latch_path.v
xstore d vpwr q q_n 0 0 vpwr vpwr 0 cfg_latch_1
xpick 0 q vpwr y 0 0 vpwr vpwr mux2_tg
cload y 0 {load}

.tran 1p {stop} 0 2p
.meas tran rise_delay trig v(d) val = {0.5 * vdd} rise = 1 targ v(y) val = {0.5 * vdd} rise = 1
.meas tran fall_delay trig v(d) val = {0.5 * vdd} fall = 1 targ v(y) val = {0.5 * vdd} fall = 1
.meas tran y_before_fall find v(y) at = {fall_at - 10p}
.meas tran y_end find v(y) at = {stop - 10p}
.end
