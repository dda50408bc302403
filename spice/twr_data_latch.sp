*----------------------------------------------------------------------
* twr_data_latch.sp  Transparent read data latch
*----------------------------------------------------------------------
.subckt twr_data_latch IN LE READY OUT VDDP VSS

* enable inverter
XNLE  LE_B  LE    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; local inverter for active-high LE
XPLE  LE_B  LE    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; local inverter for active-high LE

* input clocked inverter
XNI0  IN_N  IN    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; overrides the keeper, drives LB and its line fast
XNI1  LB    LE    IN_N VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; overrides the keeper, drives LB and its line fast
XPI0  IN_P  IN    VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; overrides the keeper, drives LB and its line fast
XPI1  LB    LE_B  IN_P VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; overrides the keeper, drives LB and its line fast

* output inverter
XNO   OUT   LB    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; drives the output driver and the keeper
XPO   OUT   LB    VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; drives the output driver and the keeper

* clear while READY is low
* The latch powers up in any state when VDDP returns, and a few tens of
* millivolts left on its nodes through sleep can restore the old word. It
* is cleared until READY, so Q shows 0 until the first read lands.
XPCL  LB    READY VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; overrides the weak keeper

* keeper clocked inverter
XNK0  K_N   OUT   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak keeper
XNK1  LB    LE_B  K_N  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak keeper
XPK0  K_P   OUT   VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak keeper
XPK1  LB    LE    K_P  VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak keeper

.ends twr_data_latch
