* cfg_latch_1 setup and hold trial
* The test fills in the .param values below and writes models.spi (the corner's model section
* and .temp) and cells.spi (the extracted netlist) beside its copy of this deck.
.include models.spi
.include cells.spi

* trial point
.param vdd = 1.8
.param we_slew = 0.02n
.param d_slew = 0.2n
.param lead = 0.1n
.param d_from = 0
.param d_to = 1

* input edges, straight ramps lasting a 20 to 80 percent transition over 0.6
.param we_ramp = {we_slew / 0.6}
.param d_ramp = {d_slew / 0.6}
.param we_mid = {1n + d_ramp + abs(lead)}
.param d_mid = {we_mid - lead}
.param stop = {max(we_mid + we_ramp, d_mid + d_ramp) + 2n}

* supplies and inputs
vvpwr vpwr 0 {vdd}
vwe we 0 pwl(0 {vdd} {we_mid - 0.5 * we_ramp} {vdd} {we_mid + 0.5 * we_ramp} 0)
vd d 0 pwl(0 {d_from * vdd} {d_mid - 0.5 * d_ramp} {d_from * vdd} {d_mid + 0.5 * d_ramp} {d_to * vdd})

* latch, ports D WE Q Q_N VGND VNB VPB VPWR gcfg
xlatch d we q q_n 0 0 vpwr vpwr 0 cfg_latch_1

.tran 1p {stop} 0 5p
.meas tran we_fall when v(we) = {0.5 * vdd} fall = 1
.meas tran d_cross when v(d) = {0.5 * vdd} cross = 1
.meas tran q_cross when v(q) = {0.5 * vdd} cross = 1
.meas tran q_end find v(q) at = {stop - 10p}
.meas tran q_n_end find v(q_n) at = {stop - 10p}
.meas tran q_high max v(q)
.meas tran q_low min v(q)
.meas tran q_n_high max v(q_n)
.meas tran q_n_low min v(q_n)
.end
