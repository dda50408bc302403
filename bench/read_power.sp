* towerwordram read_power bench
*----------------------------------------------------------------------
* read_power.sp  Read energy and idle current of the whole macro
*----------------------------------------------------------------------

.include ../spice/twr_core.sp
.include ../spice/towerwordram.sp
.include macro_harness.inc
.include ../build/stimulus/read_power.inc

.control
set wr_singlescale
set wr_vecnames
save i(vddm) a0 a4 ready xdut.act
* start from the set cells, without an operating point, which costs about
* 35 s with 512 set nodes
tran 50p 143.5n 0 100p uic
wrdata waves.txt i(vddm) a0 a4 ready xdut.act
rusage time totiter traniter accept rejected
.endc

.end
