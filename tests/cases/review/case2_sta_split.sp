* case 2: real driver-to-Y delay against the split a timing tool composes

* Y edges are named after A0's: driver input rises at 0.5 ns (A0 and Y fall)
* and falls at 2.5 ns (A0 and Y rise). Delays are 50% to 50%, slews 10-90%.
.param tin=100p
.param cu_f=1f cu_r=1f cb_f=1f cb_r=1f
.param ru_f=100p ru_r=100p rb_f=100p rb_r=100p

* supplies and driver input
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0 0.5n 0 {0.5n+tin} {vdd} 2.5n {vdd} {2.5n+tin} 0)

* i: driver, mux and 20 fF at Y
xdu1 in a0u1 0 0 vdd vdd drv
xmu1 a0u1 0 0 yu1 0 0 vdd vdd mux2_unbuf
cyu1 yu1 0 20f
xdb1 in a0b1 0 0 vdd vdd drv
xmb1 a0b1 0 0 yb1 0 0 vdd vdd mux2_tg
cyb1 yb1 0 20f

* A0 capacitance, ideal 100 ps ramps, Y unloaded
vcu a0u2 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.5n 0 2.6n {vdd})
xmu2 a0u2 0 0 yu2 0 0 vdd vdd mux2_unbuf
vcb a0b2 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.5n 0 2.6n {vdd})
xmb2 a0b2 0 0 yb2 0 0 vdd vdd mux2_tg

* ii: driver into lumped A0 capacitance, one copy per edge
xdu3f in a0u3f 0 0 vdd vdd drv
cu3f a0u3f 0 {cu_f}
xdu3r in a0u3r 0 0 vdd vdd drv
cu3r a0u3r 0 {cu_r}
xdb3f in a0b3f 0 0 vdd vdd drv
cb3f a0b3f 0 {cb_f}
xdb3r in a0b3r 0 0 vdd vdd drv
cb3r a0b3r 0 {cb_r}

* iii: ideal ramps at A0 with the slews of ii, 20 fF at Y
vu4 a0u4 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+ru_f} 0 2.5n 0 {2.5n+ru_r} {vdd})
xmu4 a0u4 0 0 yu4 0 0 vdd vdd mux2_unbuf
cyu4 yu4 0 20f
vb4 a0b4 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+rb_f} 0 2.5n 0 {2.5n+rb_r} {vdd})
xmb4 a0b4 0 0 yb4 0 0 vdd vdd mux2_tg
cyb4 yb4 0 20f

.tran 10p 4.5n
.csparam half={0.5*vdd}
.csparam lo={0.1*vdd}
.csparam hi={0.9*vdd}
.csparam swing={vdd}

.control
set num_threads=1

* pass 1: capacitance and the real path
run
meas tran qu_f integ i(vcu) from=0.4n to=2.4n
meas tran qu_r integ i(vcu) from=2.4n to=4.4n
meas tran qb_f integ i(vcb) from=0.4n to=2.4n
meas tran qb_r integ i(vcb) from=2.4n to=4.4n
let cin_u_f = abs(qu_f)/swing
let cin_u_r = abs(qu_r)/swing
let cin_b_f = abs(qb_f)/swing
let cin_b_r = abs(qb_r)/swing
meas tran real_u_f trig v(in) val=$&half rise=1 targ v(yu1) val=$&half fall=1
meas tran real_u_r trig v(in) val=$&half fall=1 targ v(yu1) val=$&half rise=1
meas tran real_b_f trig v(in) val=$&half rise=1 targ v(yb1) val=$&half fall=1
meas tran real_b_r trig v(in) val=$&half fall=1 targ v(yb1) val=$&half rise=1
meas tran slew_a0u_f trig v(a0u1) val=$&hi fall=1 targ v(a0u1) val=$&lo fall=1
meas tran slew_a0u_r trig v(a0u1) val=$&lo rise=1 targ v(a0u1) val=$&hi rise=1
meas tran slew_a0b_f trig v(a0b1) val=$&hi fall=1 targ v(a0b1) val=$&lo fall=1
meas tran slew_a0b_r trig v(a0b1) val=$&lo rise=1 targ v(a0b1) val=$&hi rise=1

* pass 2: driver into the lumped capacitance
alterparam cu_f = $&cin_u_f
alterparam cu_r = $&cin_u_r
alterparam cb_f = $&cin_b_f
alterparam cb_r = $&cin_b_r
reset
run
meas tran drv_u_f trig v(in) val=$&half rise=1 targ v(a0u3f) val=$&half fall=1
meas tran drv_u_r trig v(in) val=$&half fall=1 targ v(a0u3r) val=$&half rise=1
meas tran drv_b_f trig v(in) val=$&half rise=1 targ v(a0b3f) val=$&half fall=1
meas tran drv_b_r trig v(in) val=$&half fall=1 targ v(a0b3r) val=$&half rise=1
meas tran slew_u_f trig v(a0u3f) val=$&hi fall=1 targ v(a0u3f) val=$&lo fall=1
meas tran slew_u_r trig v(a0u3r) val=$&lo rise=1 targ v(a0u3r) val=$&hi rise=1
meas tran slew_b_f trig v(a0b3f) val=$&hi fall=1 targ v(a0b3f) val=$&lo fall=1
meas tran slew_b_r trig v(a0b3r) val=$&lo rise=1 targ v(a0b3r) val=$&hi rise=1

* pass 3: mux from ideal ramps
* A 10-90% slew is 0.8 of the full ramp.
let ramp_u_f = slew_u_f/0.8
let ramp_u_r = slew_u_r/0.8
let ramp_b_f = slew_b_f/0.8
let ramp_b_r = slew_b_r/0.8
alterparam ru_f = $&ramp_u_f
alterparam ru_r = $&ramp_u_r
alterparam rb_f = $&ramp_b_f
alterparam rb_r = $&ramp_b_r
reset
run
meas tran mux_u_f trig v(a0u4) val=$&half fall=1 targ v(yu4) val=$&half fall=1
meas tran mux_u_r trig v(a0u4) val=$&half rise=1 targ v(yu4) val=$&half rise=1
meas tran mux_b_f trig v(a0b4) val=$&half fall=1 targ v(yb4) val=$&half fall=1
meas tran mux_b_r trig v(a0b4) val=$&half rise=1 targ v(yb4) val=$&half rise=1

* compare the composed sum with the real path
* Each pass leaves its figures in its own plot (tran1 to tran3).
let sum_u_f = tran2.drv_u_f + mux_u_f
let sum_u_r = tran2.drv_u_r + mux_u_r
let sum_b_f = tran2.drv_b_f + mux_b_f
let sum_b_r = tran2.drv_b_r + mux_b_r
let err_u_f_pct = 100*(tran1.real_u_f - sum_u_f)/sum_u_f
let err_u_r_pct = 100*(tran1.real_u_r - sum_u_r)/sum_u_r
let err_b_f_pct = 100*(tran1.real_b_f - sum_b_f)/sum_b_f
let err_b_r_pct = 100*(tran1.real_b_r - sum_b_r)/sum_b_r
print tran1.cin_u_f tran1.cin_u_r tran1.cin_b_f tran1.cin_b_r
print tran2.slew_u_f tran2.slew_u_r tran2.slew_b_f tran2.slew_b_r
print sum_u_f sum_u_r sum_b_f sum_b_r
print err_u_f_pct err_u_r_pct err_b_f_pct err_b_r_pct
.endc
.end
