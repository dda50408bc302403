* towerwordram row decoder bench
*----------------------------------------------------------------------
* row_decoder.sp  Decode delay of the drawn row decoder
*----------------------------------------------------------------------

* Four single-bit steps, 14 to 15 to 11 to 15 to 14, move the top row
* through both predecode groups in both directions. Row 15 is the
* farthest from every predecoder. Each step times the line that falls
* through its NMOS stack and the line that rises, each from the latch
* output that starts its path.

.include ../spice/twr_row_decoder.sp
.include ../spice/twr_section_gate.sp

*----------------------------------------------------------------------
* supplies
*----------------------------------------------------------------------
* The bench's drivers and loads sit on VBENCH, the decoder on VDDP.
VDDP   vddp   0 {vdd}
VBENCH vbench 0 {vdd}

*----------------------------------------------------------------------
* address latch outputs
*----------------------------------------------------------------------
* A kit buffer sets each latch's store node, and a copy of the latch's
* keeper and output inverters drives AL and ALB, with the latch's own
* wire estimate. ALB moves one gate ahead of AL, as in the latch.
VBIT0 bit0_src 0 PWL(0 0 2.00n 0 2.05n {vdd} 14.00n {vdd} 14.05n 0)
VBIT1 bit1_src 0 {vdd}
VBIT2 bit2_src 0 PWL(0 {vdd} 6.00n {vdd} 6.05n 0 10.00n 0 10.05n {vdd})
VBIT3 bit3_src 0 {vdd}

XSTORE0  store0 bit0_src vbench 0 sg13g2_buf_1
XMPK0    store_b0 store0   vbench vbench sg13_lv_pmos w=1.60u l=0.13u ng=1
XMNK0    store_b0 store0   0      0      sg13_lv_nmos w=0.80u l=0.13u ng=1
XMPT0    al0      store_b0 vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNT0    al0      store_b0 0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
XMPB0    alb0     store0   vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNB0    alb0     store0   0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
CAL0     al0  0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB0    alb0 0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um

XSTORE1  store1 bit1_src vbench 0 sg13g2_buf_1
XMPK1    store_b1 store1   vbench vbench sg13_lv_pmos w=1.60u l=0.13u ng=1
XMNK1    store_b1 store1   0      0      sg13_lv_nmos w=0.80u l=0.13u ng=1
XMPT1    al1      store_b1 vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNT1    al1      store_b1 0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
XMPB1    alb1     store1   vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNB1    alb1     store1   0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
CAL1     al1  0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB1    alb1 0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um

XSTORE2  store2 bit2_src vbench 0 sg13g2_buf_1
XMPK2    store_b2 store2   vbench vbench sg13_lv_pmos w=1.60u l=0.13u ng=1
XMNK2    store_b2 store2   0      0      sg13_lv_nmos w=0.80u l=0.13u ng=1
XMPT2    al2      store_b2 vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNT2    al2      store_b2 0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
XMPB2    alb2     store2   vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNB2    alb2     store2   0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
CAL2     al2  0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB2    alb2 0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um

XSTORE3  store3 bit3_src vbench 0 sg13g2_buf_1
XMPK3    store_b3 store3   vbench vbench sg13_lv_pmos w=1.60u l=0.13u ng=1
XMNK3    store_b3 store3   0      0      sg13_lv_nmos w=0.80u l=0.13u ng=1
XMPT3    al3      store_b3 vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNT3    al3      store_b3 0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
XMPB3    alb3     store3   vbench vbench sg13_lv_pmos w=2.40u l=0.13u ng=2
XMNB3    alb3     store3   0      0      sg13_lv_nmos w=1.20u l=0.13u ng=1
CAL3     al3  0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB3    alb3 0 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um

*----------------------------------------------------------------------
* decoder
*----------------------------------------------------------------------
XDEC al0 al1 al2 al3 alb0 alb1 alb2 alb3
+ mwl_b0 mwl_b1 mwl_b2 mwl_b3 mwl_b4 mwl_b5 mwl_b6 mwl_b7
+ mwl_b8 mwl_b9 mwl_b10 mwl_b11 mwl_b12 mwl_b13 mwl_b14 mwl_b15
+ vddp 0 twr_row_decoder

*----------------------------------------------------------------------
* next stage: main word line and both section gates of every row
*----------------------------------------------------------------------
* SEC_B is held high, so every section word line stays low and the
* gates load MWL_B with their NOR inputs alone.
VSEC   sec_src   0 {vdd}
VCLAMP clamp_src 0 0
XSEC   sec_b sec_src   vbench 0 sg13g2_buf_2
XCLAMP clamp clamp_src vbench 0 sg13g2_buf_2

CMWL0   mwl_b0   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE0_0 mwl_b0 sec_b clamp swl0_0 vbench 0 twr_section_gate
XGATE0_1 mwl_b0 sec_b clamp swl0_1 vbench 0 twr_section_gate

CMWL1   mwl_b1   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE1_0 mwl_b1 sec_b clamp swl1_0 vbench 0 twr_section_gate
XGATE1_1 mwl_b1 sec_b clamp swl1_1 vbench 0 twr_section_gate

CMWL2   mwl_b2   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE2_0 mwl_b2 sec_b clamp swl2_0 vbench 0 twr_section_gate
XGATE2_1 mwl_b2 sec_b clamp swl2_1 vbench 0 twr_section_gate

CMWL3   mwl_b3   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE3_0 mwl_b3 sec_b clamp swl3_0 vbench 0 twr_section_gate
XGATE3_1 mwl_b3 sec_b clamp swl3_1 vbench 0 twr_section_gate

CMWL4   mwl_b4   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE4_0 mwl_b4 sec_b clamp swl4_0 vbench 0 twr_section_gate
XGATE4_1 mwl_b4 sec_b clamp swl4_1 vbench 0 twr_section_gate

CMWL5   mwl_b5   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE5_0 mwl_b5 sec_b clamp swl5_0 vbench 0 twr_section_gate
XGATE5_1 mwl_b5 sec_b clamp swl5_1 vbench 0 twr_section_gate

CMWL6   mwl_b6   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE6_0 mwl_b6 sec_b clamp swl6_0 vbench 0 twr_section_gate
XGATE6_1 mwl_b6 sec_b clamp swl6_1 vbench 0 twr_section_gate

CMWL7   mwl_b7   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE7_0 mwl_b7 sec_b clamp swl7_0 vbench 0 twr_section_gate
XGATE7_1 mwl_b7 sec_b clamp swl7_1 vbench 0 twr_section_gate

CMWL8   mwl_b8   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE8_0 mwl_b8 sec_b clamp swl8_0 vbench 0 twr_section_gate
XGATE8_1 mwl_b8 sec_b clamp swl8_1 vbench 0 twr_section_gate

CMWL9   mwl_b9   0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE9_0 mwl_b9 sec_b clamp swl9_0 vbench 0 twr_section_gate
XGATE9_1 mwl_b9 sec_b clamp swl9_1 vbench 0 twr_section_gate

CMWL10  mwl_b10  0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE10_0 mwl_b10 sec_b clamp swl10_0 vbench 0 twr_section_gate
XGATE10_1 mwl_b10 sec_b clamp swl10_1 vbench 0 twr_section_gate

CMWL11  mwl_b11  0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE11_0 mwl_b11 sec_b clamp swl11_0 vbench 0 twr_section_gate
XGATE11_1 mwl_b11 sec_b clamp swl11_1 vbench 0 twr_section_gate

CMWL12  mwl_b12  0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE12_0 mwl_b12 sec_b clamp swl12_0 vbench 0 twr_section_gate
XGATE12_1 mwl_b12 sec_b clamp swl12_1 vbench 0 twr_section_gate

CMWL13  mwl_b13  0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE13_0 mwl_b13 sec_b clamp swl13_0 vbench 0 twr_section_gate
XGATE13_1 mwl_b13 sec_b clamp swl13_1 vbench 0 twr_section_gate

CMWL14  mwl_b14  0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE14_0 mwl_b14 sec_b clamp swl14_0 vbench 0 twr_section_gate
XGATE14_1 mwl_b14 sec_b clamp swl14_1 vbench 0 twr_section_gate

CMWL15  mwl_b15  0 3.7f ; extracted core: 3.6 to 3.7 fF of main word line
XGATE15_0 mwl_b15 sec_b clamp swl15_0 vbench 0 twr_section_gate
XGATE15_1 mwl_b15 sec_b clamp swl15_1 vbench 0 twr_section_gate

*----------------------------------------------------------------------
* run and figures
*----------------------------------------------------------------------
.control
save v(vddp) v(al0) v(alb0) v(al2) v(alb2)
+ v(mwl_b0) v(mwl_b1) v(mwl_b2) v(mwl_b3) v(mwl_b4) v(mwl_b5) v(mwl_b6) v(mwl_b7)
+ v(mwl_b8) v(mwl_b9) v(mwl_b10) v(mwl_b11) v(mwl_b12) v(mwl_b13) v(mwl_b14) v(mwl_b15)
tran 5p 18n
meas tran supply find v(vddp) at=1n
let half = supply / 2

* 14 to 15, AL0 rises
meas tran select_a   trig v(al0)  val=$&half td=1.9n  rise=1 targ v(mwl_b15) val=$&half td=1.9n  fall=1
meas tran release_a  trig v(alb0) val=$&half td=1.9n  fall=1 targ v(mwl_b14) val=$&half td=1.9n  rise=1
* 15 to 11, AL2 falls
meas tran select_b   trig v(alb2) val=$&half td=5.9n  rise=1 targ v(mwl_b11) val=$&half td=5.9n  fall=1
meas tran release_b  trig v(al2)  val=$&half td=5.9n  fall=1 targ v(mwl_b15) val=$&half td=5.9n  rise=1
* 11 to 15, AL2 rises
meas tran select_c   trig v(al2)  val=$&half td=9.9n  rise=1 targ v(mwl_b15) val=$&half td=9.9n  fall=1
meas tran release_c  trig v(alb2) val=$&half td=9.9n  fall=1 targ v(mwl_b11) val=$&half td=9.9n  rise=1
* 15 to 14, AL0 falls
meas tran select_d   trig v(alb0) val=$&half td=13.9n rise=1 targ v(mwl_b14) val=$&half td=13.9n fall=1
meas tran release_d  trig v(al0)  val=$&half td=13.9n fall=1 targ v(mwl_b15) val=$&half td=13.9n rise=1

let worst = select_a
let worst = worst + (release_a - worst) * (release_a gt worst)
let worst = worst + (select_b - worst) * (select_b gt worst)
let worst = worst + (release_b - worst) * (release_b gt worst)
let worst = worst + (select_c - worst) * (select_c gt worst)
let worst = worst + (release_c - worst) * (release_c gt worst)
let worst = worst + (select_d - worst) * (select_d gt worst)
let worst = worst + (release_d - worst) * (release_d gt worst)
let decode_delay_ns = worst * 1e9

* Every line is checked at the end of each step: the addressed one low,
* the other fifteen high.
let wrong = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level_a find v(mwl_b$row) at=5.9n
  meas tran level_b find v(mwl_b$row) at=9.9n
  meas tran level_c find v(mwl_b$row) at=13.9n
  meas tran level_d find v(mwl_b$row) at=17.9n
  let wrong = wrong + ((level_a lt half) ne ($row eq 15)) + ((level_b lt half) ne ($row eq 11))
  let wrong = wrong + ((level_c lt half) ne ($row eq 15)) + ((level_d lt half) ne ($row eq 14))
end

echo "decode_delay_ns = $&decode_delay_ns"
echo "wrong_lines = $&wrong"
rusage time totiter traniter accept rejected
.endc

.end
