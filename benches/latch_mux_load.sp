* latch_mux_load: cfg_latch_1 holding its state while it feeds a switching mux2_tg

* supplies
vvdd vdd 0 {vdd}

* write both latches, then move D away
* WE starts high so the operating point is a transparent latch, not a metastable one.
vwe we 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vd1 d1 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
vd0 d0 0 pwl(0 0 1.5n 0 1.55n {vdd})

* toggle select three times
vs s 0 pulse(0 {vdd} 3n 50p 50p 1n 2n 3)

* stored 1 into A1, A0 at 0
xlatch1 d1 we q1 qn1 0 0 vdd vdd 0 cfg_latch_1
xmux1 0 q1 s y1 0 0 vdd vdd mux2_tg
cy1 y1 0 10f

* stored 0 into A1, A0 at vdd
xlatch0 d0 we q0 qn0 0 0 vdd vdd 0 cfg_latch_1
xmux0 vdd q0 s y0 0 0 vdd vdd mux2_tg
cy0 y0 0 10f

.tran 10p 10n 0 10p

* figures: distance of Q from its rail, in percent of the supply
.meas tran q1_error_pct find par('100*abs({vdd}-v(q1))/{vdd}') at=10n
.meas tran q1_dip_pct max par('100*abs({vdd}-v(q1))/{vdd}') from=2n to=10n
.meas tran q0_error_pct find par('100*abs(v(q0))/{vdd}') at=10n
.meas tran q0_dip_pct max par('100*abs(v(q0))/{vdd}') from=2n to=10n
.end
