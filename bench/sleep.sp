* towerwordram sleep bench
*----------------------------------------------------------------------
* sleep.sp  Power-down current, wake-up and retention of the whole macro
*----------------------------------------------------------------------

.include ../spice/twr_core.sp
.include ../spice/towerwordram.sp
.include macro_harness.inc
.include ../build/stimulus/sleep.inc

.control
set wr_singlescale
set wr_vecnames
save i(vddm) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_a4) i(vpin_d0) i(vpin_d1) i(vpin_d2) i(vpin_d3) i(vpin_d4) i(vpin_d5) i(vpin_d6) i(vpin_d7) i(vpin_we) i(vpin_sleep) i(vpin_clk) sleep clk xdut.xwake.gate_enable q0 q1 q2 q3 q4 q5 q6 q7 ready
* start from the set cells, without an operating point, which costs about
* 35 s with 512 set nodes
tran 50p 154n 0 100p uic
wrdata waves.txt i(vddm) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_a4) i(vpin_d0) i(vpin_d1) i(vpin_d2) i(vpin_d3) i(vpin_d4) i(vpin_d5) i(vpin_d6) i(vpin_d7) i(vpin_we) i(vpin_sleep) i(vpin_clk) sleep clk xdut.xwake.gate_enable q0 q1 q2 q3 q4 q5 q6 q7 ready
rusage time totiter traniter accept rejected
.endc

.end
