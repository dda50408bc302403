* towerwordram write-edge sweep
*----------------------------------------------------------------------
* r3_sweep.sp  A and D edges around WE falling, with read-back
*----------------------------------------------------------------------

.include ../spice/twr_core.sp
.include ../spice/towerwordram.sp
.include macro_harness.inc
.include ../build/stimulus/r3_sweep.inc

* the stop time comes from the stimulus include
.tran 50p {stop_time}

.control
set wr_singlescale
set wr_vecnames
save q0 q1 q2 q3 q4 q5 q6 q7 ready
run
wrdata waves.txt q0 q1 q2 q3 q4 q5 q6 q7 ready
rusage time totiter traniter accept rejected
.endc

.end
