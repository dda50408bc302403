* towerwordram snm bench
*----------------------------------------------------------------------
* snm.sp  Read butterfly curves of one cell
*----------------------------------------------------------------------

* Read condition: word line on, both bit lines at the precharge level.
* Each storage node is forced in turn through a 1 mOhm resistor while the
* other resistor is opened to 1 TOhm, so one sample gives both curves.

VDD    vdd    0 {vdd}
XCELL  vdd vdd vdd vdd 0 twr_bitcell

VSWEEP sweep  0 0
EQ     force_q  0 sweep 0 {vdd}
EQB    force_qb 0 sweep 0 {vdd}
RQ     force_q  xcell.q  1m
RQB    force_qb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.002
wrdata butterfly_q.txt v(xcell.q) v(xcell.qb)
alter rq  = 1e12
alter rqb = 1m
dc vsweep 0 1 0.002
wrdata butterfly_qb.txt v(xcell.q) v(xcell.qb)
rusage time totiter
.endc

.end
