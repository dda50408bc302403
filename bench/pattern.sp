* towerwordram pattern bench
*----------------------------------------------------------------------
* pattern.sp  Checkerboard write and read-back of the whole macro
*----------------------------------------------------------------------

.include ../spice/twr_core.sp
.include ../spice/towerwordram.sp
.include macro_harness.inc
.include ../build/stimulus/pattern.inc

.control
set wr_singlescale
set wr_vecnames
save q0 q1 q2 q3 q4 q5 q6 q7 ready
* the 50 ps cap holds the timing, so the truncation test may be looser
option trtol=20
* start from the set cells, without an operating point, which costs about
* 35 s with 512 set nodes
tran 50p 332.5n uic
wrdata waves.txt q0 q1 q2 q3 q4 q5 q6 q7 ready
rusage all
.endc

.end
