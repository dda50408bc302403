*----------------------------------------------------------------------
* twr_header.sp  Staged PMOS header for the periphery supply
*----------------------------------------------------------------------

.subckt twr_header SLEEP VDDP VDD VSS

* SLEEP buffers
XMP1  AWAKE      SLEEP      VDD   VDD sg13_lv_pmos w=1.00u l=0.13u ng=1  ; light load on the SLEEP pin
XMN1  AWAKE      SLEEP      VSS   VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2  SLEEP_BUF  AWAKE      VDD   VDD sg13_lv_pmos w=2.00u l=0.13u ng=1  ; drives about 50 fF of small-header and discharge gates
XMN2  SLEEP_BUF  AWAKE      VSS   VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* turn-on delay
XMP3  DELAY_B    AWAKE      VDD   VDD sg13_lv_pmos w=0.30u l=0.30u ng=1  ; long channel slows the turn-on path
XMN3  DELAY_B    AWAKE      VSS   VSS sg13_lv_nmos w=0.30u l=0.30u ng=1
XMP4  AWAKE_LATE DELAY_B    VDD   VDD sg13_lv_pmos w=0.30u l=0.30u ng=1
XMN4  AWAKE_LATE DELAY_B    VSS   VSS sg13_lv_nmos w=0.30u l=0.30u ng=1

* main gate driver
* A NAND of AWAKE and its delayed copy turns the main device off as soon as
* SLEEP rises and on only after the delay. The main gate falls through a
* weak NMOS stack, so the main device opens gradually and the inrush stays
* near the small device's current.
XMP5  GATE_MAIN  AWAKE      VDD   VDD sg13_lv_pmos w=2.00u l=0.13u ng=1  ; strong pull-up turns the main device off fast
XMP6  GATE_MAIN  AWAKE_LATE VDD   VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
XMN5  GATE_MAIN  AWAKE_LATE STACK VSS sg13_lv_nmos w=0.70u l=0.13u ng=1  ; weak stack sets the main gate ramp
XMN6  STACK      AWAKE      VSS   VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
CGATE GATE_MAIN  VSS        10f                                          ; estimate: 30 um Metal1 gate strap

* header devices
XMPS  VDDP       SLEEP_BUF  VDD   VDD sg13_lv_pmos w=10.0u l=0.20u ng=2  ; about 1 mA to precharge VDDP first
XMPM  VDDP       GATE_MAIN  VDD   VDD sg13_lv_pmos w=120u  l=0.20u ng=24 ; about 25 ohm at tt, l=0.20 leaks a fifth of l=0.13

* VDDP discharge
XMND  VDDP       SLEEP_BUF  VSS   VSS sg13_lv_nmos w=1.00u l=0.13u ng=1  ; weak, so its overlap with the header costs little

.ends
