*----------------------------------------------------------------------
* twr_read_path.sp  Read and write path of one bit
*----------------------------------------------------------------------
.subckt twr_read_path BL0 BLB0 BL1 BLB1 D WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY Q VDD VDDP VSS

XCOLUMN BL0 BLB0 BL1 BLB1 D WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SL SLB VDDP VSS twr_column
XSENSE  SL SLB SAE EQ RSEL_B0 RSEL_B1 HOLD SENSE VDDP VSS twr_sense_amp
XLATCH  SENSE LE READY LATCH VDDP VSS twr_data_latch
XOUT    LATCH READY Q VDD VSS twr_output_driver

.ends twr_read_path
