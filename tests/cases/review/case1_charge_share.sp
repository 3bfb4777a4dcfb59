* case 1: stored 1 on a latch output shared onto a discharged mux node

* supplies and stimuli
vvdd vdd 0 {vdd}
vd d 0 pwl(0 {vdd} 1.6n {vdd} 1.65n 0)
vwe we 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
vs s 0 pwl(0 0 2.5n 0 2.55n {vdd})

* a: unbuffered latch into unbuffered mux2, 10 fF at Y
xla d we qa qna 0 0 vdd vdd 0 cfg_latch_unbuf
xma 0 qa s ya 0 0 vdd vdd mux2_unbuf
cya ya 0 10f

* e: as a, with 3 fF added at Q
xle d we qe qne 0 0 vdd vdd 0 cfg_latch_unbuf
xme 0 qe s ye 0 0 vdd vdd mux2_unbuf
cqe qe 0 3f
cye ye 0 10f

* f: as a, with A0 let go before S rises
* A0 floats from 2.3 ns, so the select overlap cannot short Q to ground
* and only charge sharing with Y remains.
xlf d we qf qnf 0 0 vdd vdd 0 cfg_latch_unbuf
xmf a0f qf s yf 0 0 vdd vdd mux2_unbuf
sa0f a0f 0 hold 0 swhold
vhold hold 0 pwl(0 {vdd} 2.3n {vdd} 2.35n 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12
cyf yf 0 10f

* b: cfg_latch_1 into unbuffered mux2, 10 fF at Y
xlb d we qb qnb 0 0 vdd vdd 0 cfg_latch_1
xmb 0 qb s yb 0 0 vdd vdd mux2_unbuf
cyb yb 0 10f

* c: unbuffered latch into unbuffered 4:1 tree, 20 fF at Y
xlc d we qc qnc 0 0 vdd vdd 0 cfg_latch_unbuf
xmc 0 qc 0 0 s 0 yc 0 0 vdd vdd mux4_unbuf
cyc yc 0 20f

* d: cfg_latch_1 into unbuffered 4:1 tree, 20 fF at Y
xld d we qd qnd 0 0 vdd vdd 0 cfg_latch_1
xmd 0 qd 0 0 s 0 yd 0 0 vdd vdd mux4_unbuf
cyd yd 0 20f

.tran 10p 5n

* state before S rises
.meas tran a_q_before find v(qa) at=2.4n
.meas tran b_q_before find v(qb) at=2.4n
.meas tran b_x_before find v(xlb.x) at=2.4n

* a: unbuffered, 10 fF
.meas tran a_q_min min v(qa) from=2.4n to=5n
.meas tran a_qn_max max v(qna) from=2.4n to=5n
.meas tran a_q_end find v(qa) at=5n
.meas tran a_flipped param='a_q_end < vdd/2 ? 1 : 0'

* e: unbuffered, 3 fF at Q, 10 fF
.meas tran e_q_min min v(qe) from=2.4n to=5n
.meas tran e_q_end find v(qe) at=5n
.meas tran e_flipped param='e_q_end < vdd/2 ? 1 : 0'

* f: unbuffered, 10 fF, A0 floating
.meas tran f_q_min min v(qf) from=2.4n to=5n
.meas tran f_q_end find v(qf) at=5n
.meas tran f_flipped param='f_q_end < vdd/2 ? 1 : 0'

* b: buffered latch, 10 fF
.meas tran b_q_min min v(qb) from=2.4n to=5n
.meas tran b_x_min min v(xlb.x) from=2.4n to=5n
.meas tran b_xb_max max v(xlb.xb) from=2.4n to=5n
.meas tran b_q_end find v(qb) at=5n
.meas tran b_x_end find v(xlb.x) at=5n
.meas tran b_flipped param='b_x_end < vdd/2 ? 1 : 0'

* c: unbuffered, 4:1 tree, 20 fF
.meas tran c_q_min min v(qc) from=2.4n to=5n
.meas tran c_q_end find v(qc) at=5n
.meas tran c_flipped param='c_q_end < vdd/2 ? 1 : 0'

* d: buffered latch, 4:1 tree, 20 fF
.meas tran d_q_min min v(qd) from=2.4n to=5n
.meas tran d_x_min min v(xld.x) from=2.4n to=5n
.meas tran d_xb_max max v(xld.xb) from=2.4n to=5n
.meas tran d_q_end find v(qd) at=5n
.meas tran d_x_end find v(xld.x) at=5n
.meas tran d_flipped param='d_x_end < vdd/2 ? 1 : 0'
.end
