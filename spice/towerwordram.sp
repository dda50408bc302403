*----------------------------------------------------------------------
* towerwordram.sp  32 x 8 asynchronous SRAM macro, top level
*----------------------------------------------------------------------

.subckt towerwordram A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE SLEEP CLK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VSS

*----------------------------------------------------------------------
* power
*----------------------------------------------------------------------
XHEADER SLEEP VDDP VDD VSS twr_header
XWAKE CLK SLEEP READY HOLD VDD VSS twr_wake

*----------------------------------------------------------------------
* address path and timing
*----------------------------------------------------------------------
XATD A0 A1 A2 A3 A4 A_D0 A_D1 A_D2 A_D3 A_D4 WE HOLD ATD WED VDDP VSS twr_atd
XTIMING ATD WED HOLD WLOFF PREOFF EQ EQ_D ACT WLEN SAE LE VDDP VSS twr_timing
XADDRESS A0 A1 A2 A3 A4 EQ WLOFF AL0 AL1 AL2 AL3 AL4 ALB0 ALB1 ALB2 ALB3 ALB4 A_D0 A_D1 A_D2 A_D3 A_D4 VDDP VSS twr_address_latch
XROW AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3 MWL_B0 MWL_B1 MWL_B2 MWL_B3 MWL_B4 MWL_B5 MWL_B6 MWL_B7 MWL_B8 MWL_B9 MWL_B10 MWL_B11 MWL_B12 MWL_B13 MWL_B14 MWL_B15 VDDP VSS twr_row_decoder
XSECTION AL4 ALB4 WLEN WED EQ EQ_D SEC_B0 SEC_B1 PRE_B0 PRE_B1 RSEL_B0 RSEL_B1 WSEL0 WSEL1 WLOFF PREOFF VDDP VSS twr_section_select

*----------------------------------------------------------------------
* array
*----------------------------------------------------------------------
XCORE MWL_B0 MWL_B1 MWL_B2 MWL_B3 MWL_B4 MWL_B5 MWL_B6 MWL_B7 MWL_B8 MWL_B9 MWL_B10 MWL_B11 MWL_B12 MWL_B13 MWL_B14 MWL_B15 SEC_B0 SEC_B1 PRE_B0 PRE_B1 HOLD BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDDP VSS twr_core

*----------------------------------------------------------------------
* one read and write path a bit
*----------------------------------------------------------------------
XPATH0 BL0 BLB0 BL8 BLB8 D0 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q0 VDD VDDP VSS twr_read_path
XPATH1 BL1 BLB1 BL9 BLB9 D1 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q1 VDD VDDP VSS twr_read_path
XPATH2 BL2 BLB2 BL10 BLB10 D2 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q2 VDD VDDP VSS twr_read_path
XPATH3 BL3 BLB3 BL11 BLB11 D3 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q3 VDD VDDP VSS twr_read_path
XPATH4 BL4 BLB4 BL12 BLB12 D4 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q4 VDD VDDP VSS twr_read_path
XPATH5 BL5 BLB5 BL13 BLB13 D5 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q5 VDD VDDP VSS twr_read_path
XPATH6 BL6 BLB6 BL14 BLB14 D6 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q6 VDD VDDP VSS twr_read_path
XPATH7 BL7 BLB7 BL15 BLB15 D7 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q7 VDD VDDP VSS twr_read_path

.ends towerwordram
