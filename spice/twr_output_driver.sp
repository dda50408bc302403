*----------------------------------------------------------------------
* twr_output_driver.sp  Read data gated by READY
*----------------------------------------------------------------------
.subckt twr_output_driver IN READY Q VDD VSS

* NAND2
XNN0  NAND  IN    NS   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; series pair, wide for the larger output inverter
XNN1  NS    READY VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; series pair, wide for the larger output inverter
XPN0  NAND  IN    VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 ; parallel pull-up
XPN1  NAND  READY VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 ; parallel pull-up

* output inverter
XNQ   Q     NAND  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; drives 20 fF plus a cell input
XPQ   Q     NAND  VDD  VDD  sg13_lv_pmos w=3.00u l=0.13u ng=1 ; drives 20 fF plus a cell input

.ends twr_output_driver
