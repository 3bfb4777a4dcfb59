* cfg_latch_1 supply energy of one D cycle with WE held high
* The test fills in the .param values below and writes models.spi and cells.spi beside its copy.
.include models.spi
.include cells.spi

* energy point
.param vdd = 1.8
.param slew = 0.01n
.param load = 0.5f

* input edges, straight ramps lasting a 20 to 80 percent transition over 0.6
.param ramp = {slew / 0.6}
.param rise_at = 0.5n
.param fall_at = 3n
.param start = 0.3n
.param stop = 5.5n

* VPWR and the nwell on sources of their own, WE held high
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vwe we 0 {vdd}
vd d 0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)

* latch held open, both outputs loaded, as in latch_energy.v
xstore d we q q_n 0 0 vpb vpwr 0 cfg_latch_1
cq q 0 {load}
cqn q_n 0 {load}

.tran 1p {stop} 0 2p
.meas tran charge_vpwr integ i(vvpwr) from = {start} to = {stop}
.meas tran charge_vpb integ i(vvpb) from = {start} to = {stop}
.meas tran q_high find v(q) at = {fall_at - 10p}
.meas tran q_end find v(q) at = {stop - 10p}
.end
