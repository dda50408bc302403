*----------------------------------------------------------------------
* twr_bitcell.sp  Six-transistor static memory cell
*----------------------------------------------------------------------
.subckt twr_bitcell BL BLB WL VDD VSS

* storage latch
XPD0 Q   QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ; cell ratio 2.3 against the access device for read SNM
XPD1 QB  Q  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ; cell ratio 2.3 against the access device for read SNM
XPU0 Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 ; weak long pull-up for write margin and leakage
XPU1 QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 ; weak long pull-up for write margin and leakage

* access devices
XAX0 BL  WL Q   VSS sg13_lv_nmos w=0.20u l=0.15u ng=1 ; l above minimum sets the cell ratio and cuts leakage
XAX1 BLB WL QB  VSS sg13_lv_nmos w=0.20u l=0.15u ng=1 ; l above minimum sets the cell ratio and cuts leakage

.ends twr_bitcell
