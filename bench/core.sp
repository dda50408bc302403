* towerwordram core bench
*----------------------------------------------------------------------
* core.sp  Bit-line split of the far cell of the drawn core
*----------------------------------------------------------------------

* Row 15, column 15 is the cell farthest from the precharge row and from
* its section gate. It holds 0 and every other cell of its column holds 1,
* so the unselected access devices leak against the split. The core is fed
* by kit buffers as the decoder and section select would drive it, and its
* bit lines see the read multiplexer and the sense amplifier.

.include ../spice/twr_core.sp
.include ../spice/twr_column.sp
.include ../spice/twr_sense_amp.sp

*----------------------------------------------------------------------
* supply
*----------------------------------------------------------------------
VDD    vdd 0 {vdd}

*----------------------------------------------------------------------
* drivers
*----------------------------------------------------------------------
VMWL   mwl_src 0 PWL(0 {vdd} 1.00n {vdd} 1.05n 0)
VPRE   pre_src 0 PWL(0 0 1.20n 0 1.25n {vdd})
VEQ    eq_src  0 PWL(0 {vdd} 1.20n {vdd} 1.25n 0)
VSEC   sec_src 0 PWL(0 {vdd} 1.50n {vdd} 1.55n 0)
XMWL   mwl_b15 mwl_src vdd 0 sg13g2_buf_4
XPRE   pre_b1  pre_src vdd 0 sg13g2_buf_4
XEQ    eq      eq_src  vdd 0 sg13g2_buf_2
XSEC   sec_b1  sec_src vdd 0 sg13g2_buf_4

*----------------------------------------------------------------------
* core, rows 0 to 14 and section 0 idle
*----------------------------------------------------------------------
XCORE vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd mwl_b15
+ vdd sec_b1 vdd pre_b1 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdd vdd 0 twr_core

*----------------------------------------------------------------------
* next stage: read multiplexer of bit 7, sense amplifier
*----------------------------------------------------------------------
XCOLUMN bl7 blb7 bl15 blb15 0 0 vdd 0 0 0 sl slb vdd 0 twr_column
XSENSE  sl slb 0 eq vdd 0 0 sense vdd 0 twr_sense_amp

*----------------------------------------------------------------------
* array state
*----------------------------------------------------------------------
* The extracted core is flat, so a cell's Q is the node xcell<r>_<c>_q.
.ic v(xcore.xcell0_0_q)=0 v(xcore.xcell0_0_qb)={vdd} v(xcore.xcell0_1_q)={vdd} v(xcore.xcell0_1_qb)=0
.ic v(xcore.xcell0_2_q)=0 v(xcore.xcell0_2_qb)={vdd} v(xcore.xcell0_3_q)={vdd} v(xcore.xcell0_3_qb)=0
.ic v(xcore.xcell0_4_q)=0 v(xcore.xcell0_4_qb)={vdd} v(xcore.xcell0_5_q)={vdd} v(xcore.xcell0_5_qb)=0
.ic v(xcore.xcell0_6_q)=0 v(xcore.xcell0_6_qb)={vdd} v(xcore.xcell0_7_q)={vdd} v(xcore.xcell0_7_qb)=0
.ic v(xcore.xcell0_8_q)=0 v(xcore.xcell0_8_qb)={vdd} v(xcore.xcell0_9_q)={vdd} v(xcore.xcell0_9_qb)=0
.ic v(xcore.xcell0_10_q)=0 v(xcore.xcell0_10_qb)={vdd} v(xcore.xcell0_11_q)={vdd} v(xcore.xcell0_11_qb)=0
.ic v(xcore.xcell0_12_q)=0 v(xcore.xcell0_12_qb)={vdd} v(xcore.xcell0_13_q)={vdd} v(xcore.xcell0_13_qb)=0
.ic v(xcore.xcell0_14_q)=0 v(xcore.xcell0_14_qb)={vdd} v(xcore.xcell0_15_q)={vdd} v(xcore.xcell0_15_qb)=0
.ic v(xcore.xcell1_0_q)={vdd} v(xcore.xcell1_0_qb)=0 v(xcore.xcell1_1_q)=0 v(xcore.xcell1_1_qb)={vdd}
.ic v(xcore.xcell1_2_q)={vdd} v(xcore.xcell1_2_qb)=0 v(xcore.xcell1_3_q)=0 v(xcore.xcell1_3_qb)={vdd}
.ic v(xcore.xcell1_4_q)={vdd} v(xcore.xcell1_4_qb)=0 v(xcore.xcell1_5_q)=0 v(xcore.xcell1_5_qb)={vdd}
.ic v(xcore.xcell1_6_q)={vdd} v(xcore.xcell1_6_qb)=0 v(xcore.xcell1_7_q)=0 v(xcore.xcell1_7_qb)={vdd}
.ic v(xcore.xcell1_8_q)={vdd} v(xcore.xcell1_8_qb)=0 v(xcore.xcell1_9_q)=0 v(xcore.xcell1_9_qb)={vdd}
.ic v(xcore.xcell1_10_q)={vdd} v(xcore.xcell1_10_qb)=0 v(xcore.xcell1_11_q)=0 v(xcore.xcell1_11_qb)={vdd}
.ic v(xcore.xcell1_12_q)={vdd} v(xcore.xcell1_12_qb)=0 v(xcore.xcell1_13_q)=0 v(xcore.xcell1_13_qb)={vdd}
.ic v(xcore.xcell1_14_q)={vdd} v(xcore.xcell1_14_qb)=0 v(xcore.xcell1_15_q)={vdd} v(xcore.xcell1_15_qb)=0
.ic v(xcore.xcell2_0_q)=0 v(xcore.xcell2_0_qb)={vdd} v(xcore.xcell2_1_q)={vdd} v(xcore.xcell2_1_qb)=0
.ic v(xcore.xcell2_2_q)=0 v(xcore.xcell2_2_qb)={vdd} v(xcore.xcell2_3_q)={vdd} v(xcore.xcell2_3_qb)=0
.ic v(xcore.xcell2_4_q)=0 v(xcore.xcell2_4_qb)={vdd} v(xcore.xcell2_5_q)={vdd} v(xcore.xcell2_5_qb)=0
.ic v(xcore.xcell2_6_q)=0 v(xcore.xcell2_6_qb)={vdd} v(xcore.xcell2_7_q)={vdd} v(xcore.xcell2_7_qb)=0
.ic v(xcore.xcell2_8_q)=0 v(xcore.xcell2_8_qb)={vdd} v(xcore.xcell2_9_q)={vdd} v(xcore.xcell2_9_qb)=0
.ic v(xcore.xcell2_10_q)=0 v(xcore.xcell2_10_qb)={vdd} v(xcore.xcell2_11_q)={vdd} v(xcore.xcell2_11_qb)=0
.ic v(xcore.xcell2_12_q)=0 v(xcore.xcell2_12_qb)={vdd} v(xcore.xcell2_13_q)={vdd} v(xcore.xcell2_13_qb)=0
.ic v(xcore.xcell2_14_q)=0 v(xcore.xcell2_14_qb)={vdd} v(xcore.xcell2_15_q)={vdd} v(xcore.xcell2_15_qb)=0
.ic v(xcore.xcell3_0_q)={vdd} v(xcore.xcell3_0_qb)=0 v(xcore.xcell3_1_q)=0 v(xcore.xcell3_1_qb)={vdd}
.ic v(xcore.xcell3_2_q)={vdd} v(xcore.xcell3_2_qb)=0 v(xcore.xcell3_3_q)=0 v(xcore.xcell3_3_qb)={vdd}
.ic v(xcore.xcell3_4_q)={vdd} v(xcore.xcell3_4_qb)=0 v(xcore.xcell3_5_q)=0 v(xcore.xcell3_5_qb)={vdd}
.ic v(xcore.xcell3_6_q)={vdd} v(xcore.xcell3_6_qb)=0 v(xcore.xcell3_7_q)=0 v(xcore.xcell3_7_qb)={vdd}
.ic v(xcore.xcell3_8_q)={vdd} v(xcore.xcell3_8_qb)=0 v(xcore.xcell3_9_q)=0 v(xcore.xcell3_9_qb)={vdd}
.ic v(xcore.xcell3_10_q)={vdd} v(xcore.xcell3_10_qb)=0 v(xcore.xcell3_11_q)=0 v(xcore.xcell3_11_qb)={vdd}
.ic v(xcore.xcell3_12_q)={vdd} v(xcore.xcell3_12_qb)=0 v(xcore.xcell3_13_q)=0 v(xcore.xcell3_13_qb)={vdd}
.ic v(xcore.xcell3_14_q)={vdd} v(xcore.xcell3_14_qb)=0 v(xcore.xcell3_15_q)={vdd} v(xcore.xcell3_15_qb)=0
.ic v(xcore.xcell4_0_q)=0 v(xcore.xcell4_0_qb)={vdd} v(xcore.xcell4_1_q)={vdd} v(xcore.xcell4_1_qb)=0
.ic v(xcore.xcell4_2_q)=0 v(xcore.xcell4_2_qb)={vdd} v(xcore.xcell4_3_q)={vdd} v(xcore.xcell4_3_qb)=0
.ic v(xcore.xcell4_4_q)=0 v(xcore.xcell4_4_qb)={vdd} v(xcore.xcell4_5_q)={vdd} v(xcore.xcell4_5_qb)=0
.ic v(xcore.xcell4_6_q)=0 v(xcore.xcell4_6_qb)={vdd} v(xcore.xcell4_7_q)={vdd} v(xcore.xcell4_7_qb)=0
.ic v(xcore.xcell4_8_q)=0 v(xcore.xcell4_8_qb)={vdd} v(xcore.xcell4_9_q)={vdd} v(xcore.xcell4_9_qb)=0
.ic v(xcore.xcell4_10_q)=0 v(xcore.xcell4_10_qb)={vdd} v(xcore.xcell4_11_q)={vdd} v(xcore.xcell4_11_qb)=0
.ic v(xcore.xcell4_12_q)=0 v(xcore.xcell4_12_qb)={vdd} v(xcore.xcell4_13_q)={vdd} v(xcore.xcell4_13_qb)=0
.ic v(xcore.xcell4_14_q)=0 v(xcore.xcell4_14_qb)={vdd} v(xcore.xcell4_15_q)={vdd} v(xcore.xcell4_15_qb)=0
.ic v(xcore.xcell5_0_q)={vdd} v(xcore.xcell5_0_qb)=0 v(xcore.xcell5_1_q)=0 v(xcore.xcell5_1_qb)={vdd}
.ic v(xcore.xcell5_2_q)={vdd} v(xcore.xcell5_2_qb)=0 v(xcore.xcell5_3_q)=0 v(xcore.xcell5_3_qb)={vdd}
.ic v(xcore.xcell5_4_q)={vdd} v(xcore.xcell5_4_qb)=0 v(xcore.xcell5_5_q)=0 v(xcore.xcell5_5_qb)={vdd}
.ic v(xcore.xcell5_6_q)={vdd} v(xcore.xcell5_6_qb)=0 v(xcore.xcell5_7_q)=0 v(xcore.xcell5_7_qb)={vdd}
.ic v(xcore.xcell5_8_q)={vdd} v(xcore.xcell5_8_qb)=0 v(xcore.xcell5_9_q)=0 v(xcore.xcell5_9_qb)={vdd}
.ic v(xcore.xcell5_10_q)={vdd} v(xcore.xcell5_10_qb)=0 v(xcore.xcell5_11_q)=0 v(xcore.xcell5_11_qb)={vdd}
.ic v(xcore.xcell5_12_q)={vdd} v(xcore.xcell5_12_qb)=0 v(xcore.xcell5_13_q)=0 v(xcore.xcell5_13_qb)={vdd}
.ic v(xcore.xcell5_14_q)={vdd} v(xcore.xcell5_14_qb)=0 v(xcore.xcell5_15_q)={vdd} v(xcore.xcell5_15_qb)=0
.ic v(xcore.xcell6_0_q)=0 v(xcore.xcell6_0_qb)={vdd} v(xcore.xcell6_1_q)={vdd} v(xcore.xcell6_1_qb)=0
.ic v(xcore.xcell6_2_q)=0 v(xcore.xcell6_2_qb)={vdd} v(xcore.xcell6_3_q)={vdd} v(xcore.xcell6_3_qb)=0
.ic v(xcore.xcell6_4_q)=0 v(xcore.xcell6_4_qb)={vdd} v(xcore.xcell6_5_q)={vdd} v(xcore.xcell6_5_qb)=0
.ic v(xcore.xcell6_6_q)=0 v(xcore.xcell6_6_qb)={vdd} v(xcore.xcell6_7_q)={vdd} v(xcore.xcell6_7_qb)=0
.ic v(xcore.xcell6_8_q)=0 v(xcore.xcell6_8_qb)={vdd} v(xcore.xcell6_9_q)={vdd} v(xcore.xcell6_9_qb)=0
.ic v(xcore.xcell6_10_q)=0 v(xcore.xcell6_10_qb)={vdd} v(xcore.xcell6_11_q)={vdd} v(xcore.xcell6_11_qb)=0
.ic v(xcore.xcell6_12_q)=0 v(xcore.xcell6_12_qb)={vdd} v(xcore.xcell6_13_q)={vdd} v(xcore.xcell6_13_qb)=0
.ic v(xcore.xcell6_14_q)=0 v(xcore.xcell6_14_qb)={vdd} v(xcore.xcell6_15_q)={vdd} v(xcore.xcell6_15_qb)=0
.ic v(xcore.xcell7_0_q)={vdd} v(xcore.xcell7_0_qb)=0 v(xcore.xcell7_1_q)=0 v(xcore.xcell7_1_qb)={vdd}
.ic v(xcore.xcell7_2_q)={vdd} v(xcore.xcell7_2_qb)=0 v(xcore.xcell7_3_q)=0 v(xcore.xcell7_3_qb)={vdd}
.ic v(xcore.xcell7_4_q)={vdd} v(xcore.xcell7_4_qb)=0 v(xcore.xcell7_5_q)=0 v(xcore.xcell7_5_qb)={vdd}
.ic v(xcore.xcell7_6_q)={vdd} v(xcore.xcell7_6_qb)=0 v(xcore.xcell7_7_q)=0 v(xcore.xcell7_7_qb)={vdd}
.ic v(xcore.xcell7_8_q)={vdd} v(xcore.xcell7_8_qb)=0 v(xcore.xcell7_9_q)=0 v(xcore.xcell7_9_qb)={vdd}
.ic v(xcore.xcell7_10_q)={vdd} v(xcore.xcell7_10_qb)=0 v(xcore.xcell7_11_q)=0 v(xcore.xcell7_11_qb)={vdd}
.ic v(xcore.xcell7_12_q)={vdd} v(xcore.xcell7_12_qb)=0 v(xcore.xcell7_13_q)=0 v(xcore.xcell7_13_qb)={vdd}
.ic v(xcore.xcell7_14_q)={vdd} v(xcore.xcell7_14_qb)=0 v(xcore.xcell7_15_q)={vdd} v(xcore.xcell7_15_qb)=0
.ic v(xcore.xcell8_0_q)=0 v(xcore.xcell8_0_qb)={vdd} v(xcore.xcell8_1_q)={vdd} v(xcore.xcell8_1_qb)=0
.ic v(xcore.xcell8_2_q)=0 v(xcore.xcell8_2_qb)={vdd} v(xcore.xcell8_3_q)={vdd} v(xcore.xcell8_3_qb)=0
.ic v(xcore.xcell8_4_q)=0 v(xcore.xcell8_4_qb)={vdd} v(xcore.xcell8_5_q)={vdd} v(xcore.xcell8_5_qb)=0
.ic v(xcore.xcell8_6_q)=0 v(xcore.xcell8_6_qb)={vdd} v(xcore.xcell8_7_q)={vdd} v(xcore.xcell8_7_qb)=0
.ic v(xcore.xcell8_8_q)=0 v(xcore.xcell8_8_qb)={vdd} v(xcore.xcell8_9_q)={vdd} v(xcore.xcell8_9_qb)=0
.ic v(xcore.xcell8_10_q)=0 v(xcore.xcell8_10_qb)={vdd} v(xcore.xcell8_11_q)={vdd} v(xcore.xcell8_11_qb)=0
.ic v(xcore.xcell8_12_q)=0 v(xcore.xcell8_12_qb)={vdd} v(xcore.xcell8_13_q)={vdd} v(xcore.xcell8_13_qb)=0
.ic v(xcore.xcell8_14_q)=0 v(xcore.xcell8_14_qb)={vdd} v(xcore.xcell8_15_q)={vdd} v(xcore.xcell8_15_qb)=0
.ic v(xcore.xcell9_0_q)={vdd} v(xcore.xcell9_0_qb)=0 v(xcore.xcell9_1_q)=0 v(xcore.xcell9_1_qb)={vdd}
.ic v(xcore.xcell9_2_q)={vdd} v(xcore.xcell9_2_qb)=0 v(xcore.xcell9_3_q)=0 v(xcore.xcell9_3_qb)={vdd}
.ic v(xcore.xcell9_4_q)={vdd} v(xcore.xcell9_4_qb)=0 v(xcore.xcell9_5_q)=0 v(xcore.xcell9_5_qb)={vdd}
.ic v(xcore.xcell9_6_q)={vdd} v(xcore.xcell9_6_qb)=0 v(xcore.xcell9_7_q)=0 v(xcore.xcell9_7_qb)={vdd}
.ic v(xcore.xcell9_8_q)={vdd} v(xcore.xcell9_8_qb)=0 v(xcore.xcell9_9_q)=0 v(xcore.xcell9_9_qb)={vdd}
.ic v(xcore.xcell9_10_q)={vdd} v(xcore.xcell9_10_qb)=0 v(xcore.xcell9_11_q)=0 v(xcore.xcell9_11_qb)={vdd}
.ic v(xcore.xcell9_12_q)={vdd} v(xcore.xcell9_12_qb)=0 v(xcore.xcell9_13_q)=0 v(xcore.xcell9_13_qb)={vdd}
.ic v(xcore.xcell9_14_q)={vdd} v(xcore.xcell9_14_qb)=0 v(xcore.xcell9_15_q)={vdd} v(xcore.xcell9_15_qb)=0
.ic v(xcore.xcell10_0_q)=0 v(xcore.xcell10_0_qb)={vdd} v(xcore.xcell10_1_q)={vdd} v(xcore.xcell10_1_qb)=0
.ic v(xcore.xcell10_2_q)=0 v(xcore.xcell10_2_qb)={vdd} v(xcore.xcell10_3_q)={vdd} v(xcore.xcell10_3_qb)=0
.ic v(xcore.xcell10_4_q)=0 v(xcore.xcell10_4_qb)={vdd} v(xcore.xcell10_5_q)={vdd} v(xcore.xcell10_5_qb)=0
.ic v(xcore.xcell10_6_q)=0 v(xcore.xcell10_6_qb)={vdd} v(xcore.xcell10_7_q)={vdd} v(xcore.xcell10_7_qb)=0
.ic v(xcore.xcell10_8_q)=0 v(xcore.xcell10_8_qb)={vdd} v(xcore.xcell10_9_q)={vdd} v(xcore.xcell10_9_qb)=0
.ic v(xcore.xcell10_10_q)=0 v(xcore.xcell10_10_qb)={vdd} v(xcore.xcell10_11_q)={vdd} v(xcore.xcell10_11_qb)=0
.ic v(xcore.xcell10_12_q)=0 v(xcore.xcell10_12_qb)={vdd} v(xcore.xcell10_13_q)={vdd} v(xcore.xcell10_13_qb)=0
.ic v(xcore.xcell10_14_q)=0 v(xcore.xcell10_14_qb)={vdd} v(xcore.xcell10_15_q)={vdd} v(xcore.xcell10_15_qb)=0
.ic v(xcore.xcell11_0_q)={vdd} v(xcore.xcell11_0_qb)=0 v(xcore.xcell11_1_q)=0 v(xcore.xcell11_1_qb)={vdd}
.ic v(xcore.xcell11_2_q)={vdd} v(xcore.xcell11_2_qb)=0 v(xcore.xcell11_3_q)=0 v(xcore.xcell11_3_qb)={vdd}
.ic v(xcore.xcell11_4_q)={vdd} v(xcore.xcell11_4_qb)=0 v(xcore.xcell11_5_q)=0 v(xcore.xcell11_5_qb)={vdd}
.ic v(xcore.xcell11_6_q)={vdd} v(xcore.xcell11_6_qb)=0 v(xcore.xcell11_7_q)=0 v(xcore.xcell11_7_qb)={vdd}
.ic v(xcore.xcell11_8_q)={vdd} v(xcore.xcell11_8_qb)=0 v(xcore.xcell11_9_q)=0 v(xcore.xcell11_9_qb)={vdd}
.ic v(xcore.xcell11_10_q)={vdd} v(xcore.xcell11_10_qb)=0 v(xcore.xcell11_11_q)=0 v(xcore.xcell11_11_qb)={vdd}
.ic v(xcore.xcell11_12_q)={vdd} v(xcore.xcell11_12_qb)=0 v(xcore.xcell11_13_q)=0 v(xcore.xcell11_13_qb)={vdd}
.ic v(xcore.xcell11_14_q)={vdd} v(xcore.xcell11_14_qb)=0 v(xcore.xcell11_15_q)={vdd} v(xcore.xcell11_15_qb)=0
.ic v(xcore.xcell12_0_q)=0 v(xcore.xcell12_0_qb)={vdd} v(xcore.xcell12_1_q)={vdd} v(xcore.xcell12_1_qb)=0
.ic v(xcore.xcell12_2_q)=0 v(xcore.xcell12_2_qb)={vdd} v(xcore.xcell12_3_q)={vdd} v(xcore.xcell12_3_qb)=0
.ic v(xcore.xcell12_4_q)=0 v(xcore.xcell12_4_qb)={vdd} v(xcore.xcell12_5_q)={vdd} v(xcore.xcell12_5_qb)=0
.ic v(xcore.xcell12_6_q)=0 v(xcore.xcell12_6_qb)={vdd} v(xcore.xcell12_7_q)={vdd} v(xcore.xcell12_7_qb)=0
.ic v(xcore.xcell12_8_q)=0 v(xcore.xcell12_8_qb)={vdd} v(xcore.xcell12_9_q)={vdd} v(xcore.xcell12_9_qb)=0
.ic v(xcore.xcell12_10_q)=0 v(xcore.xcell12_10_qb)={vdd} v(xcore.xcell12_11_q)={vdd} v(xcore.xcell12_11_qb)=0
.ic v(xcore.xcell12_12_q)=0 v(xcore.xcell12_12_qb)={vdd} v(xcore.xcell12_13_q)={vdd} v(xcore.xcell12_13_qb)=0
.ic v(xcore.xcell12_14_q)=0 v(xcore.xcell12_14_qb)={vdd} v(xcore.xcell12_15_q)={vdd} v(xcore.xcell12_15_qb)=0
.ic v(xcore.xcell13_0_q)={vdd} v(xcore.xcell13_0_qb)=0 v(xcore.xcell13_1_q)=0 v(xcore.xcell13_1_qb)={vdd}
.ic v(xcore.xcell13_2_q)={vdd} v(xcore.xcell13_2_qb)=0 v(xcore.xcell13_3_q)=0 v(xcore.xcell13_3_qb)={vdd}
.ic v(xcore.xcell13_4_q)={vdd} v(xcore.xcell13_4_qb)=0 v(xcore.xcell13_5_q)=0 v(xcore.xcell13_5_qb)={vdd}
.ic v(xcore.xcell13_6_q)={vdd} v(xcore.xcell13_6_qb)=0 v(xcore.xcell13_7_q)=0 v(xcore.xcell13_7_qb)={vdd}
.ic v(xcore.xcell13_8_q)={vdd} v(xcore.xcell13_8_qb)=0 v(xcore.xcell13_9_q)=0 v(xcore.xcell13_9_qb)={vdd}
.ic v(xcore.xcell13_10_q)={vdd} v(xcore.xcell13_10_qb)=0 v(xcore.xcell13_11_q)=0 v(xcore.xcell13_11_qb)={vdd}
.ic v(xcore.xcell13_12_q)={vdd} v(xcore.xcell13_12_qb)=0 v(xcore.xcell13_13_q)=0 v(xcore.xcell13_13_qb)={vdd}
.ic v(xcore.xcell13_14_q)={vdd} v(xcore.xcell13_14_qb)=0 v(xcore.xcell13_15_q)={vdd} v(xcore.xcell13_15_qb)=0
.ic v(xcore.xcell14_0_q)=0 v(xcore.xcell14_0_qb)={vdd} v(xcore.xcell14_1_q)={vdd} v(xcore.xcell14_1_qb)=0
.ic v(xcore.xcell14_2_q)=0 v(xcore.xcell14_2_qb)={vdd} v(xcore.xcell14_3_q)={vdd} v(xcore.xcell14_3_qb)=0
.ic v(xcore.xcell14_4_q)=0 v(xcore.xcell14_4_qb)={vdd} v(xcore.xcell14_5_q)={vdd} v(xcore.xcell14_5_qb)=0
.ic v(xcore.xcell14_6_q)=0 v(xcore.xcell14_6_qb)={vdd} v(xcore.xcell14_7_q)={vdd} v(xcore.xcell14_7_qb)=0
.ic v(xcore.xcell14_8_q)=0 v(xcore.xcell14_8_qb)={vdd} v(xcore.xcell14_9_q)={vdd} v(xcore.xcell14_9_qb)=0
.ic v(xcore.xcell14_10_q)=0 v(xcore.xcell14_10_qb)={vdd} v(xcore.xcell14_11_q)={vdd} v(xcore.xcell14_11_qb)=0
.ic v(xcore.xcell14_12_q)=0 v(xcore.xcell14_12_qb)={vdd} v(xcore.xcell14_13_q)={vdd} v(xcore.xcell14_13_qb)=0
.ic v(xcore.xcell14_14_q)=0 v(xcore.xcell14_14_qb)={vdd} v(xcore.xcell14_15_q)={vdd} v(xcore.xcell14_15_qb)=0
.ic v(xcore.xcell15_0_q)={vdd} v(xcore.xcell15_0_qb)=0 v(xcore.xcell15_1_q)=0 v(xcore.xcell15_1_qb)={vdd}
.ic v(xcore.xcell15_2_q)={vdd} v(xcore.xcell15_2_qb)=0 v(xcore.xcell15_3_q)=0 v(xcore.xcell15_3_qb)={vdd}
.ic v(xcore.xcell15_4_q)={vdd} v(xcore.xcell15_4_qb)=0 v(xcore.xcell15_5_q)=0 v(xcore.xcell15_5_qb)={vdd}
.ic v(xcore.xcell15_6_q)={vdd} v(xcore.xcell15_6_qb)=0 v(xcore.xcell15_7_q)=0 v(xcore.xcell15_7_qb)={vdd}
.ic v(xcore.xcell15_8_q)={vdd} v(xcore.xcell15_8_qb)=0 v(xcore.xcell15_9_q)=0 v(xcore.xcell15_9_qb)={vdd}
.ic v(xcore.xcell15_10_q)={vdd} v(xcore.xcell15_10_qb)=0 v(xcore.xcell15_11_q)=0 v(xcore.xcell15_11_qb)={vdd}
.ic v(xcore.xcell15_12_q)={vdd} v(xcore.xcell15_12_qb)=0 v(xcore.xcell15_13_q)=0 v(xcore.xcell15_13_qb)={vdd}
.ic v(xcore.xcell15_14_q)={vdd} v(xcore.xcell15_14_qb)=0 v(xcore.xcell15_15_q)=0 v(xcore.xcell15_15_qb)={vdd}

.control
save v(vdd) v(bl15) v(blb15) v(xcore.swl15_1)
tran 5p 3n
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
meas tran t_swl when v(xcore.swl15_1)=$&half rise=1
let t_read = t_swl + 0.4n
let difference = v(blb15) - v(bl15)
meas tran split find difference at=$&t_read
let split_mv = split * 1000
echo "split_mv = $&split_mv"
rusage time totiter traniter accept rejected
.endc

.end
