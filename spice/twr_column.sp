*----------------------------------------------------------------------
* twr_column.sp  Read multiplexer, write data latch and driver
*----------------------------------------------------------------------
.subckt twr_column BL0 BLB0 BL1 BLB1 D WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SL SLB
+ VDDP VSS

*----------------------------------------------------------------------
* Read multiplexer
*----------------------------------------------------------------------
XPR0  BL0  RSEL_B0 SL  VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; passes a 150 mV split with little loss
XPRB0 BLB0 RSEL_B0 SLB VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; passes a 150 mV split with little loss
XPR1  BL1  RSEL_B1 SL  VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; passes a 150 mV split with little loss
XPRB1 BLB1 RSEL_B1 SLB VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; passes a 150 mV split with little loss

*----------------------------------------------------------------------
* Write enable buffer
*----------------------------------------------------------------------
XNWE0 WE_B  WE   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; fast, sets the latch closing time
XPWE0 WE_B  WE   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; fast, sets the latch closing time
XNWE1 WE_P  WE_B VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; fast, sets the latch closing time
XPWE1 WE_P  WE_B VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; fast, sets the latch closing time

*----------------------------------------------------------------------
* Data delay
*----------------------------------------------------------------------
* D reaches the latch through five stages, three of them long-channel,
* so a D edge that comes with the falling edge of WE arrives after the
* latch has closed (0.37 ns against 0.05 ns at tt). Keep this chain
* slower than the WE buffer above.
XND0  D1    D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, only gate load on the pin
XPD0  D1    D    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; minimum, only gate load on the pin
XND1  D2    D1   VSS  VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 ; long channel for delay
XPD1  D2    D1   VDDP VDDP sg13_lv_pmos w=0.15u l=0.50u ng=1 ; long channel for delay
XND2  D3    D2   VSS  VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 ; long channel for delay
XPD2  D3    D2   VDDP VDDP sg13_lv_pmos w=0.15u l=0.50u ng=1 ; long channel for delay
XND3  D4    D3   VSS  VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1 ; long channel for delay
XPD3  D4    D3   VDDP VDDP sg13_lv_pmos w=0.15u l=0.50u ng=1 ; long channel for delay
XND4  DD_B  D4   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; restores the edge
XPD4  DD_B  D4   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; restores the edge

*----------------------------------------------------------------------
* Data latch, transparent while WE is high
*----------------------------------------------------------------------
* input clocked inverter
XNLI0 LIN_N DD_B VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; overrides the feedback stage
XNLI1 LQ    WE_P LIN_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ; overrides the feedback stage
XPLI0 LIN_P DD_B VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; overrides the feedback stage
XPLI1 LQ    WE_B LIN_P VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; overrides the feedback stage

* output inverter
XNLO  LQ_B  LQ   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; drives both write drivers
XPLO  LQ_B  LQ   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; drives both write drivers

* feedback clocked inverter
XNLF0 LFB_N LQ_B VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak keeper
XNLF1 LQ    WE_B LFB_N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak keeper
XPLF0 LFB_P LQ_B VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak keeper
XPLF1 LQ    WE_P LFB_P VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak keeper

*----------------------------------------------------------------------
* Write driver and pass devices
*----------------------------------------------------------------------
XNWD  WBL   LQ_B VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; pulls BL low for D=0, well past the cell trip
XNWDB WBLB  LQ   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; pulls BLB low for D=1, well past the cell trip
XNW0  BL0   WSEL0 WBL  VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 ; in series with the driver, same width
XNWB0 BLB0  WSEL0 WBLB VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 ; in series with the driver, same width
XNW1  BL1   WSEL1 WBL  VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 ; in series with the driver, same width
XNWB1 BLB1  WSEL1 WBLB VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 ; in series with the driver, same width

.ends twr_column
