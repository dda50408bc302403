* control_tt: address latch, decoders, ATD and timing at tt
*----------------------------------------------------------------------
* control_tt.sp  Control blocks with estimated core loads
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
VDD  VDD  0 {vdd}
VDDP VDDP 0 {vdd}

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* HOLD falls (read of 5), then 5 to 9, 9 to 26, write of 12 with WE on
* the address edge, WE falls with A to 13, restart to 18 at half of
* ACT, and WE rising 0.5 ns ahead of the change to 7.
VA0  A0_SRC   0 PWL(0 {vdd} 18n {vdd} 18.05n 0 33n 0 33.05n {vdd} 35.6n {vdd} 35.65n 0 43.5n 0 43.55n {vdd})
VA1  A1_SRC   0 PWL(0 0 18n 0 18.05n {vdd} 26n {vdd} 26.05n 0 35.6n 0 35.65n {vdd})
VA2  A2_SRC   0 PWL(0 {vdd} 10n {vdd} 10.05n 0 26n 0 26.05n {vdd} 35.6n {vdd} 35.65n 0 43.5n 0 43.55n {vdd})
VA3  A3_SRC   0 PWL(0 0 10n 0 10.05n {vdd} 35.6n {vdd} 35.65n 0)
VA4  A4_SRC   0 PWL(0 0 18n 0 18.05n {vdd} 26n {vdd} 26.05n 0 35.6n 0 35.65n {vdd} 43.5n {vdd} 43.55n 0)
VWE  WE_SRC   0 PWL(0 0 26n 0 26.05n {vdd} 33n {vdd} 33.05n 0 43n 0 43.05n {vdd} 49n {vdd} 49.05n 0)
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
+ VDDP 0 twr_address_latch
XDEC AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3
+ MWL_B0 MWL_B1 MWL_B2 MWL_B3 MWL_B4 MWL_B5 MWL_B6 MWL_B7
+ MWL_B8 MWL_B9 MWL_B10 MWL_B11 MWL_B12 MWL_B13 MWL_B14 MWL_B15
+ VDDP 0 twr_row_decoder
XSEL AL4 ALB4 WLEN WED EQ SEC_B0 SEC_B1 PRE_B0 PRE_B1 RSEL_B0 RSEL_B1
+ WSEL0 WSEL1 WLOFF VDDP 0 twr_section_select
XATD A0 A1 A2 A3 A4 WE HOLD ATD WED VDDP 0 twr_atd
XTIM ATD WED HOLD WLOFF EQ ACT WLEN SAE LE VDDP 0 twr_timing

*----------------------------------------------------------------------
* Core, column and sense-amplifier loads
*----------------------------------------------------------------------
CMWL0  MWL_B0  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL1  MWL_B1  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL2  MWL_B2  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL3  MWL_B3  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL4  MWL_B4  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL5  MWL_B5  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL6  MWL_B6  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL7  MWL_B7  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL8  MWL_B8  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL9  MWL_B9  0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL10 MWL_B10 0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL11 MWL_B11 0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL12 MWL_B12 0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL13 MWL_B13 0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL14 MWL_B14 0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CMWL15 MWL_B15 0 11f ; estimate: two NOR inputs and 7 fF of MWL wire
CSEC0  SEC_B0  0 21f ; estimate: 16 NOR inputs and 5 fF of wire
CSEC1  SEC_B1  0 21f ; estimate: 16 NOR inputs and 5 fF of wire
CPRE0  PRE_B0  0 30f ; estimate: eight precharge units of three PMOS gates and wire
CPRE1  PRE_B1  0 30f ; estimate: eight precharge units of three PMOS gates and wire
CRSEL0 RSEL_B0 0 16f ; estimate: 16 read-mux PMOS gates
CRSEL1 RSEL_B1 0 16f ; estimate: 16 read-mux PMOS gates
CWSEL0 WSEL0   0 16f ; estimate: 16 write pass NMOS gates
CWSEL1 WSEL1   0 16f ; estimate: 16 write pass NMOS gates
CEQ    EQ      0 24f ; estimate: eight sense amplifiers of three gates
CSAE   SAE     0 16f ; estimate: eight tail devices
CLE    LE      0 16f ; estimate: eight data latches of two gates

*----------------------------------------------------------------------
* Row guard
*----------------------------------------------------------------------
* GUARD_AL integrates the travel of every latched address bit while
* WLEN is high, GUARD_MWL that of every MWL_B while a SEC_B is low.
* Rates under 1 V/ns are left out, so that solver ripple does not add
* up. Both stay at 0 V unless a row or section moves under a word line.
BAL  GUARD_AL  0 V=(v(WLEN) > {vdd}/2) * (
+ (abs(ddt(v(AL0))) > 1e9) * abs(ddt(v(AL0))) +
+ (abs(ddt(v(AL1))) > 1e9) * abs(ddt(v(AL1))) +
+ (abs(ddt(v(AL2))) > 1e9) * abs(ddt(v(AL2))) +
+ (abs(ddt(v(AL3))) > 1e9) * abs(ddt(v(AL3))) +
+ (abs(ddt(v(AL4))) > 1e9) * abs(ddt(v(AL4))))
BMWL GUARD_MWL 0 V=(min(v(SEC_B0), v(SEC_B1)) < {vdd}/2) * (
+ (abs(ddt(v(MWL_B0))) > 1e9) * abs(ddt(v(MWL_B0))) +
+ (abs(ddt(v(MWL_B1))) > 1e9) * abs(ddt(v(MWL_B1))) +
+ (abs(ddt(v(MWL_B2))) > 1e9) * abs(ddt(v(MWL_B2))) +
+ (abs(ddt(v(MWL_B3))) > 1e9) * abs(ddt(v(MWL_B3))) +
+ (abs(ddt(v(MWL_B4))) > 1e9) * abs(ddt(v(MWL_B4))) +
+ (abs(ddt(v(MWL_B5))) > 1e9) * abs(ddt(v(MWL_B5))) +
+ (abs(ddt(v(MWL_B6))) > 1e9) * abs(ddt(v(MWL_B6))) +
+ (abs(ddt(v(MWL_B7))) > 1e9) * abs(ddt(v(MWL_B7))) +
+ (abs(ddt(v(MWL_B8))) > 1e9) * abs(ddt(v(MWL_B8))) +
+ (abs(ddt(v(MWL_B9))) > 1e9) * abs(ddt(v(MWL_B9))) +
+ (abs(ddt(v(MWL_B10))) > 1e9) * abs(ddt(v(MWL_B10))) +
+ (abs(ddt(v(MWL_B11))) > 1e9) * abs(ddt(v(MWL_B11))) +
+ (abs(ddt(v(MWL_B12))) > 1e9) * abs(ddt(v(MWL_B12))) +
+ (abs(ddt(v(MWL_B13))) > 1e9) * abs(ddt(v(MWL_B13))) +
+ (abs(ddt(v(MWL_B14))) > 1e9) * abs(ddt(v(MWL_B14))) +
+ (abs(ddt(v(MWL_B15))) > 1e9) * abs(ddt(v(MWL_B15))))

*----------------------------------------------------------------------
* Run
*----------------------------------------------------------------------
.param half = {vdd/2}
.tran 20p 56n
.save v(A0) v(A1) v(A2) v(A3) v(A4) v(WE) v(ATD) v(EQ) v(ACT) v(WLEN) v(WED)
+ v(SEC_B0) v(SEC_B1) v(MWL_B9) v(WLOFF) v(xlat.open) v(GUARD_AL) v(GUARD_MWL)

*----------------------------------------------------------------------
* Figures
*----------------------------------------------------------------------
* address 5 to 9, at 10 ns
.meas tran atd_width  TRIG v(ATD) VAL=half TD=9.9n RISE=1 TARG v(ATD) VAL=half TD=9.9n FALL=1
.meas tran eq_width   TRIG v(EQ)  VAL=half TD=9.9n RISE=1 TARG v(EQ)  VAL=half TD=9.9n FALL=1
.meas tran to_wlen    TRIG v(A3)  VAL=half TD=9.9n RISE=1 TARG v(WLEN)   VAL=half TD=9.9n RISE=1
.meas tran to_sec     TRIG v(A3)  VAL=half TD=9.9n RISE=1 TARG v(SEC_B0) VAL=half TD=9.9n FALL=1
.meas tran to_mwl     TRIG v(A3)  VAL=half TD=9.9n RISE=1 TARG v(MWL_B9) VAL=half TD=9.9n FALL=1
.meas tran act_width  TRIG v(ACT) VAL=half TD=9.9n RISE=1 TARG v(ACT) VAL=half TD=9.9n FALL=1

* write edges, WE with A and WE ahead of A
.meas tran eq_write   WHEN v(EQ)=half TD=25.9n RISE=1
.meas tran wed_write  WHEN v(WED)=half TD=25.9n RISE=1
.meas tran eq_skew    WHEN v(EQ)=half TD=42.9n RISE=1
.meas tran wed_skew   WHEN v(WED)=half TD=42.9n RISE=1

* restart at 35.6 ns
.meas tran wloff_to_open TRIG v(WLOFF) VAL=half TD=35.6n RISE=1 TARG v(xlat.open) VAL=half TD=35.6n RISE=1

* row guard
.meas tran al_travel  INTEG v(GUARD_AL)  FROM=1n TO=56n
.meas tran mwl_travel INTEG v(GUARD_MWL) FROM=1n TO=56n

.meas tran atd_width_ns     PARAM='atd_width*1e9'
.meas tran eq_width_ns      PARAM='eq_width*1e9'
.meas tran to_wlen_ns       PARAM='to_wlen*1e9'
.meas tran to_sec_ns        PARAM='to_sec*1e9'
.meas tran to_mwl_ns        PARAM='to_mwl*1e9'
.meas tran act_width_ns     PARAM='act_width*1e9'
.meas tran wed_after_eq_ns  PARAM='min(wed_write-eq_write, wed_skew-eq_skew)*1e9'
.meas tran wloff_to_open_ns PARAM='wloff_to_open*1e9'
.meas tran no_wrong_row     PARAM='(al_travel < 0.3) * (mwl_travel < 0.3)'

.end
