* cfg_latch_1 setup and hold trial from a held value
* The test fills in the .param values below and writes models.spi (the corner's model section
* and .temp) and cells.spi (the extracted netlist) beside its copy of this deck.
.include models.spi
.include cells.spi

* trial point
.param vdd = 1.8
.param we_slew = 0.02n
.param d_slew = 0.2n
.param lead = 0.1n
.param held = 0
.param d_from = 0
.param d_to = 1

* input edges, straight ramps lasting a 20 to 80 percent transition over 0.6
.param we_ramp = {we_slew / 0.6}
.param d_ramp = {d_slew / 0.6}
.param d_set = 0.05n
.param we_rise = 0.1n
.param written = {we_rise + we_ramp}
.param we_mid = {written + 1n + d_ramp + abs(lead)}
.param d_mid = {we_mid - lead}
.param window = {min(we_mid - 0.5 * we_ramp, d_mid - 0.5 * d_ramp)}
.param stop = {max(we_mid + we_ramp, d_mid + d_ramp) + 2n}

* supplies and inputs: the latch holds a value with WE low, D moves to d_from, WE rises and
* writes it, and D then moves to d_to at the trial's lead on WE's fall
vvpwr vpwr 0 {vdd}
vwe we 0 pwl(0 0 {we_rise} 0 {written} {vdd} {we_mid - 0.5 * we_ramp} {vdd} {we_mid + 0.5 * we_ramp} 0)
vd d 0 pwl(0 {held * vdd} {d_set} {held * vdd} {d_set + 20p} {d_from * vdd}
+ {d_mid - 0.5 * d_ramp} {d_from * vdd} {d_mid + 0.5 * d_ramp} {d_to * vdd})

* latch, ports D WE Q Q_N VGND VNB VPB VPWR gcfg
xlatch d we q q_n 0 0 vpwr vpwr 0 cfg_latch_1

* Start from the operating point of the held value, so that the clocked feedback's middle
* nodes carry the charge that a long hold leaves on them.
.nodeset v(xlatch.x)={held * vdd}

.tran 1p {stop} 0 5p
.meas tran we_fall when v(we) = {0.5 * vdd} fall = 1
.meas tran d_cross when v(d) = {0.5 * vdd} cross = last
.meas tran q_cross when v(q) = {0.5 * vdd} cross = last
.meas tran q_held find v(q) at = 1p
.meas tran q_start find v(q) at = {window}
.meas tran q_n_start find v(q_n) at = {window}
.meas tran q_end find v(q) at = {stop - 10p}
.meas tran q_n_end find v(q_n) at = {stop - 10p}
.meas tran q_high max v(q) from = {window} to = {stop}
.meas tran q_low min v(q) from = {window} to = {stop}
.meas tran q_n_high max v(q_n) from = {window} to = {stop}
.meas tran q_n_low min v(q_n) from = {window} to = {stop}
.end
