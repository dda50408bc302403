*----------------------------------------------------------------------
* twr_precharge.sp  Bit-line precharge and equalizer
*----------------------------------------------------------------------
.subckt twr_precharge BL BLB PRE_B VDDP

XPBL  BL  PRE_B VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 ; recharges a written bit line within 0.3 ns
XPBLB BLB PRE_B VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 ; recharges a written bit line within 0.3 ns
XPEQ  BL  PRE_B BLB  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; equalizer, only trims the residual split

.ends twr_precharge
