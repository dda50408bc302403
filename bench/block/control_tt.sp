* control_tt: address latch, decoders, ATD and timing at tt
*----------------------------------------------------------------------
* control_tt.sp  Control blocks with estimated core loads
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
* The run starts from zero (uic) and VDDP ramps up under HOLD, as after
* a wake-up, because the operating point does not converge at ss.
VDD  VDD  0 {vdd}
VDDP VDDP 0 PWL(0 0 0.5n {vdd})

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* HOLD falls (read of 5), then 5 to 9, 9 to 26, write of 12 with WE on
* the address edge, WE falls with A to 13, restart to 18 at half of
* ACT, and WE rising 0.5 ns ahead of the change to 7.
VA0  A0_SRC   0 PWL(0 {vdd} 22n {vdd} 22.05n 0 41n 0 41.05n {vdd} 44n {vdd} 44.05n 0 53.5n 0 53.55n {vdd})
VA1  A1_SRC   0 PWL(0 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0 44n 0 44.05n {vdd})
VA2  A2_SRC   0 PWL(0 {vdd} 12n {vdd} 12.05n 0 32n 0 32.05n {vdd} 44n {vdd} 44.05n 0 53.5n 0 53.55n {vdd})
VA3  A3_SRC   0 PWL(0 0 12n 0 12.05n {vdd} 44n {vdd} 44.05n 0)
VA4  A4_SRC   0 PWL(0 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0 44n 0 44.05n {vdd} 53.5n {vdd} 53.55n 0)
VWE  WE_SRC   0 PWL(0 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0 53n 0 53.05n {vdd} 60n {vdd} 60.05n 0)
VHLD HOLD_SRC 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)

XBA0 A0   A0_SRC   VDD 0 sg13g2_buf_1
XBA1 A1   A1_SRC   VDD 0 sg13g2_buf_1
XBA2 A2   A2_SRC   VDD 0 sg13g2_buf_1
XBA3 A3   A3_SRC   VDD 0 sg13g2_buf_1
XBA4 A4   A4_SRC   VDD 0 sg13g2_buf_1
XBWE WE   WE_SRC   VDD 0 sg13g2_buf_1
XBHD HOLD HOLD_SRC VDD 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Control blocks
*----------------------------------------------------------------------
XLAT A0 A1 A2 A3 A4 EQ WLOFF AL0 AL1 AL2 AL3 AL4 ALB0 ALB1 ALB2 ALB3 ALB4
+ A_D0 A_D1 A_D2 A_D3 A_D4 VDDP 0 twr_address_latch
XDEC AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3
+ MWL_B0 MWL_B1 MWL_B2 MWL_B3 MWL_B4 MWL_B5 MWL_B6 MWL_B7
+ MWL_B8 MWL_B9 MWL_B10 MWL_B11 MWL_B12 MWL_B13 MWL_B14 MWL_B15
+ VDDP 0 twr_row_decoder
XSEL AL4 ALB4 WLEN WED EQ EQ_D SEC_B0 SEC_B1 PRE_B0 PRE_B1 RSEL_B0 RSEL_B1
+ WSEL0 WSEL1 WLOFF PREOFF VDDP 0 twr_section_select
XATD A0 A1 A2 A3 A4 A_D0 A_D1 A_D2 A_D3 A_D4 WE HOLD ATD WED VDDP 0 twr_atd
XTIM ATD WED HOLD WLOFF PREOFF EQ EQ_D ACT WLEN SAE LE VDDP 0 twr_timing

*----------------------------------------------------------------------
* Core, column and sense-amplifier loads
*----------------------------------------------------------------------
CMWL0  MWL_B0  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL1  MWL_B1  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL2  MWL_B2  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL3  MWL_B3  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL4  MWL_B4  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL5  MWL_B5  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL6  MWL_B6  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL7  MWL_B7  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL8  MWL_B8  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL9  MWL_B9  0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL10 MWL_B10 0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL11 MWL_B11 0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL12 MWL_B12 0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL13 MWL_B13 0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL14 MWL_B14 0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL15 MWL_B15 0 11f ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CSEC0  SEC_B0  0 33f ; estimate: 16 section-gate inputs and 6.8 fF of wire
CSEC1  SEC_B1  0 33f ; estimate: 16 section-gate inputs and 6.8 fF of wire
CPRE0  PRE_B0  0 21f ; estimate: eight precharge units and 5.5 fF of wire
CPRE1  PRE_B1  0 21f ; estimate: eight precharge units and 5.5 fF of wire
CRSEL0 RSEL_B0 0 14f ; estimate: 16 read-mux PMOS gates
CRSEL1 RSEL_B1 0 14f ; estimate: 16 read-mux PMOS gates
CWSEL0 WSEL0   0 24f ; estimate: 16 write pass NMOS gates
CWSEL1 WSEL1   0 24f ; estimate: 16 write pass NMOS gates
CEQ    EQ      0 11f ; estimate: eight sense-amplifier EQ inverters
CSAE   SAE     0 90f ; estimate: 16 long sense-amplifier tail gates
CLE    LE      0 16f ; estimate: eight data latches of three gates

*----------------------------------------------------------------------
* Row guard
*----------------------------------------------------------------------
* GUARD integrates the travel of every latched address bit while WLEN
* is high or a SEC_B is low. The decoder is static, so no MWL_B can move
* under a word line while GUARD stays at 0 V. Each rate is the current of
* a 50 ohm and 1 pF filter on a copy of the bit, because ddt in a B
* source stops the operating point at ss, and a bare capacitor rings
* under trapezoidal integration. The gate and the dead band are smooth
* for the same reason, and rates well under 1 V/ns count almost nothing.
.func on(x)   {0.5+0.5*tanh(x/0.04)}
.func rate(i) {(i*1e12)*(i*1e12)/sqrt((i*1e12)*(i*1e12)+1e18)}
EAL0 AL0_COPY 0        AL0 0 1
EAL1 AL1_COPY 0        AL1 0 1
EAL2 AL2_COPY 0        AL2 0 1
EAL3 AL3_COPY 0        AL3 0 1
EAL4 AL4_COPY 0        AL4 0 1
RAL0 AL0_COPY AL0_MID  50
RAL1 AL1_COPY AL1_MID  50
RAL2 AL2_COPY AL2_MID  50
RAL3 AL3_COPY AL3_MID  50
RAL4 AL4_COPY AL4_MID  50
CAL0 AL0_MID  AL0_RATE 1p
CAL1 AL1_MID  AL1_RATE 1p
CAL2 AL2_MID  AL2_RATE 1p
CAL3 AL3_MID  AL3_RATE 1p
CAL4 AL4_MID  AL4_RATE 1p
VAL0 AL0_RATE 0        0
VAL1 AL1_RATE 0        0
VAL2 AL2_RATE 0        0
VAL3 AL3_RATE 0        0
VAL4 AL4_RATE 0        0
BWIN WINDOW 0 V=1-(1-on(v(WLEN)-{vdd}/2))*(1-on({vdd}/2-v(SEC_B0)))*(1-on({vdd}/2-v(SEC_B1)))
BGRD GUARD  0 V=v(WINDOW)*(rate(i(VAL0))+rate(i(VAL1))+rate(i(VAL2))+rate(i(VAL3))+rate(i(VAL4)))

*----------------------------------------------------------------------
* Run
*----------------------------------------------------------------------
.param half = {vdd/2}
* The stop time is off the 20 ps grid, because runs that ended on it
* stopped with a timestep error at their last point at ss and fs.
.tran 20p 69.53n uic
.save v(A0) v(A1) v(A2) v(A3) v(A4) v(WE) v(ATD) v(EQ) v(ACT) v(WLEN) v(WED)
+ v(SEC_B0) v(SEC_B1) v(MWL_B9) v(WLOFF) v(xlat.open) v(GUARD) v(A_D3) v(xatd.edge_s)

*----------------------------------------------------------------------
* Figures
*----------------------------------------------------------------------
* address 5 to 9, at 12 ns
.meas tran eq_width   TRIG v(EQ)  VAL=half TD=11.9n RISE=1 TARG v(EQ)  VAL=half TD=11.9n FALL=1
.meas tran to_wlen    TRIG v(A3)  VAL=half TD=11.9n RISE=1 TARG v(WLEN)   VAL=half TD=11.9n RISE=1
.meas tran to_sec     TRIG v(A3)  VAL=half TD=11.9n RISE=1 TARG v(SEC_B0) VAL=half TD=11.9n FALL=1
.meas tran to_mwl     TRIG v(A3)  VAL=half TD=11.9n RISE=1 TARG v(MWL_B9) VAL=half TD=11.9n FALL=1
.meas tran to_latch   TRIG v(A3)  VAL=half TD=11.9n RISE=1 TARG v(A_D3)   VAL=half TD=11.9n FALL=1
.meas tran to_hold_end TRIG v(A3) VAL=half TD=11.9n RISE=1 TARG v(xatd.edge_s) VAL=half TD=11.9n RISE=1
.meas tran act_width  TRIG v(ACT) VAL=half TD=11.9n RISE=1 TARG v(ACT) VAL=half TD=11.9n FALL=1

* write edges, WE with A and WE ahead of A
.meas tran eq_write   WHEN v(EQ)=half TD=31.9n RISE=1
.meas tran wed_write  WHEN v(WED)=half TD=31.9n RISE=1
.meas tran eq_skew    WHEN v(EQ)=half TD=52.9n RISE=1
.meas tran wed_skew   WHEN v(WED)=half TD=52.9n RISE=1

* WE alone at 53 ns, the narrowest ATD pulse
.meas tran atd_width  TRIG v(ATD) VAL=half TD=52.9n RISE=1 TARG v(ATD) VAL=half TD=52.9n FALL=1

* restart at 44 ns
.meas tran wloff_to_open TRIG v(WLOFF) VAL=half TD=44n RISE=1 TARG v(xlat.open) VAL=half TD=44n RISE=1

* row guard
.meas tran al_travel  INTEG v(GUARD) FROM=2n TO=68n

.meas tran atd_width_ns     PARAM='atd_width*1e9'
.meas tran eq_width_ns      PARAM='eq_width*1e9'
.meas tran to_wlen_ns       PARAM='to_wlen*1e9'
.meas tran to_sec_ns        PARAM='to_sec*1e9'
.meas tran to_mwl_ns        PARAM='to_mwl*1e9'
.meas tran to_latch_ns      PARAM='to_latch*1e9'
.meas tran to_hold_end_ns   PARAM='to_hold_end*1e9'
.meas tran act_width_ns     PARAM='act_width*1e9'
.meas tran wed_after_eq_ns  PARAM='min(wed_write-eq_write, wed_skew-eq_skew)*1e9'
.meas tran wloff_to_open_ns PARAM='wloff_to_open*1e9'
.meas tran no_wrong_row     PARAM='al_travel < 0.3'

.end
