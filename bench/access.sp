* towerwordram access bench
*----------------------------------------------------------------------
* access.sp  Access time, pulse width and restarts of the whole macro
*----------------------------------------------------------------------

.include ../spice/twr_core.sp
.include ../spice/towerwordram.sp
.include macro_harness.inc
.include ../build/stimulus/access.inc

.control
set wr_singlescale
set wr_vecnames
save a0 a1 a2 a3 a4 q0 q1 q2 q3 q4 q5 q6 q7 ready xdut.act
* the 50 ps cap holds the timing, so the truncation test may be looser
option trtol=20
* start from the set cells, without an operating point, which costs about
* 35 s with 512 set nodes
tran 50p 159n uic
wrdata waves.txt a0 a1 a2 a3 a4 q0 q1 q2 q3 q4 q5 q6 q7 ready xdut.act
rusage all
.endc

.end
