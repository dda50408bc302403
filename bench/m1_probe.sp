* towerwordram precharge probe
*----------------------------------------------------------------------
* m1_probe.sp  Bit-line precharge against the section word lines
*----------------------------------------------------------------------

.include ../spice/twr_core.sp
.include ../spice/towerwordram.sp
.include macro_harness.inc
.include ../build/stimulus/pattern.inc

* the stop time comes from the stimulus include
.tran 50p {stop_time}

.control
set wr_singlescale
set wr_vecnames
save xdut.pre_b0 xdut.pre_b1 xdut.xcore.swl0_0 xdut.xcore.swl0_1 xdut.xcore.swl1_0 xdut.xcore.swl1_1 xdut.xcore.swl2_0 xdut.xcore.swl2_1 xdut.xcore.swl3_0 xdut.xcore.swl3_1 xdut.xcore.swl4_0 xdut.xcore.swl4_1 xdut.xcore.swl5_0 xdut.xcore.swl5_1 xdut.xcore.swl6_0 xdut.xcore.swl6_1 xdut.xcore.swl7_0 xdut.xcore.swl7_1 xdut.xcore.swl8_0 xdut.xcore.swl8_1 xdut.xcore.swl9_0 xdut.xcore.swl9_1 xdut.xcore.swl10_0 xdut.xcore.swl10_1 xdut.xcore.swl11_0 xdut.xcore.swl11_1 xdut.xcore.swl12_0 xdut.xcore.swl12_1 xdut.xcore.swl13_0 xdut.xcore.swl13_1 xdut.xcore.swl14_0 xdut.xcore.swl14_1 xdut.xcore.swl15_0 xdut.xcore.swl15_1
run
wrdata waves.txt xdut.pre_b0 xdut.pre_b1 xdut.xcore.swl0_0 xdut.xcore.swl0_1 xdut.xcore.swl1_0 xdut.xcore.swl1_1 xdut.xcore.swl2_0 xdut.xcore.swl2_1 xdut.xcore.swl3_0 xdut.xcore.swl3_1 xdut.xcore.swl4_0 xdut.xcore.swl4_1 xdut.xcore.swl5_0 xdut.xcore.swl5_1 xdut.xcore.swl6_0 xdut.xcore.swl6_1 xdut.xcore.swl7_0 xdut.xcore.swl7_1 xdut.xcore.swl8_0 xdut.xcore.swl8_1 xdut.xcore.swl9_0 xdut.xcore.swl9_1 xdut.xcore.swl10_0 xdut.xcore.swl10_1 xdut.xcore.swl11_0 xdut.xcore.swl11_1 xdut.xcore.swl12_0 xdut.xcore.swl12_1 xdut.xcore.swl13_0 xdut.xcore.swl13_1 xdut.xcore.swl14_0 xdut.xcore.swl14_1 xdut.xcore.swl15_0 xdut.xcore.swl15_1
rusage time totiter traniter accept rejected
.endc

.end
