towerwordram model bench, whole macro
*----------------------------------------------------------------------
* macro.sp  A few reads from idle on the whole macro
*----------------------------------------------------------------------

* model_setup.inc holds the models, cells and kit buffers, macro_top.inc
* the top level and the bench harness, and macro_stimulus.inc the pin
* sources and array state that the driver writes for this corner.
.include model_setup.inc
.include macro_top.inc
.include macro_stimulus.inc

* The run starts from zero (uic) with the array set. The macro starts in
* power-down, where VDDP and the periphery sit at 0 V anyway, and the
* operating point of the whole macro took about 30 s. The reads come after
* the wake-up, and at sf they matched a run from the operating point
* within 0.1 ps.
.save v(a0) v(a1) v(a2) v(a3) v(a4) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(ready) v(xdut.act) i(vddm)
.tran 50p {stop_time} uic

.control
set wr_singlescale
set wr_vecnames
* the 50 ps cap holds the timing, so the truncation test may be looser
option trtol=20
run
wrdata macro_waves.txt a0 a1 a2 a3 a4 q0 q1 q2 q3 q4 q5 q6 q7 ready xdut.act i(vddm)
rusage all
.endc

.end
