*----------------------------------------------------------------------
* twr_atd.sp  Address and WE transition detector, delayed WE
*----------------------------------------------------------------------

.subckt twr_atd A0 A1 A2 A3 A4 WE HOLD ATD WED VDDP VSS

*----------------------------------------------------------------------
* Edge detectors
*----------------------------------------------------------------------
* Each pin drives only the gates of one small inverter. A four-stage
* delay line sets the pulse width, and two NAND2 gates catch the rising
* and the falling edge.

* A0
XMPI0  A0_B  A0    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI0  A0_B  A0    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX0  A0_X  A0_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; delay line and edge gate
XMNX0  A0_X  A0_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPD0A A0_D1 A0_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; long channel sets the pulse width
XMND0A A0_D1 A0_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD0B A0_D2 A0_D1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND0B A0_D2 A0_D1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD0C A0_D3 A0_D2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND0C A0_D3 A0_D2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD0D A0_D4 A0_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the delayed edge
XMND0D A0_D4 A0_D3 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPR0A A0_RB A0_X  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; rising edge, drives one NAND2
XMPR0B A0_RB A0_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNR0A A0_RB A0_X  NR0  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNR0B NR0   A0_D3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPF0A A0_FB A0_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling edge, drives one NAND2
XMPF0B A0_FB A0_D4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNF0A A0_FB A0_B  NF0  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNF0B NF0   A0_D4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP0A A0_P  A0_RB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMPP0B A0_P  A0_FB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNP0A A0_P  A0_RB NP0  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNP0B NP0   A0_FB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two

* A1
XMPI1  A1_B  A1    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI1  A1_B  A1    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX1  A1_X  A1_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; delay line and edge gate
XMNX1  A1_X  A1_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPD1A A1_D1 A1_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; long channel sets the pulse width
XMND1A A1_D1 A1_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD1B A1_D2 A1_D1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND1B A1_D2 A1_D1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD1C A1_D3 A1_D2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND1C A1_D3 A1_D2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD1D A1_D4 A1_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the delayed edge
XMND1D A1_D4 A1_D3 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPR1A A1_RB A1_X  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; rising edge, drives one NAND2
XMPR1B A1_RB A1_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNR1A A1_RB A1_X  NR1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNR1B NR1   A1_D3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPF1A A1_FB A1_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling edge, drives one NAND2
XMPF1B A1_FB A1_D4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNF1A A1_FB A1_B  NF1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNF1B NF1   A1_D4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP1A A1_P  A1_RB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMPP1B A1_P  A1_FB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNP1A A1_P  A1_RB NP1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNP1B NP1   A1_FB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two

* A2
XMPI2  A2_B  A2    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI2  A2_B  A2    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX2  A2_X  A2_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; delay line and edge gate
XMNX2  A2_X  A2_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPD2A A2_D1 A2_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; long channel sets the pulse width
XMND2A A2_D1 A2_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD2B A2_D2 A2_D1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND2B A2_D2 A2_D1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD2C A2_D3 A2_D2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND2C A2_D3 A2_D2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD2D A2_D4 A2_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the delayed edge
XMND2D A2_D4 A2_D3 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPR2A A2_RB A2_X  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; rising edge, drives one NAND2
XMPR2B A2_RB A2_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNR2A A2_RB A2_X  NR2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNR2B NR2   A2_D3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPF2A A2_FB A2_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling edge, drives one NAND2
XMPF2B A2_FB A2_D4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNF2A A2_FB A2_B  NF2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNF2B NF2   A2_D4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP2A A2_P  A2_RB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMPP2B A2_P  A2_FB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNP2A A2_P  A2_RB NP2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNP2B NP2   A2_FB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two

* A3
XMPI3  A3_B  A3    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI3  A3_B  A3    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX3  A3_X  A3_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; delay line and edge gate
XMNX3  A3_X  A3_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPD3A A3_D1 A3_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; long channel sets the pulse width
XMND3A A3_D1 A3_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD3B A3_D2 A3_D1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND3B A3_D2 A3_D1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD3C A3_D3 A3_D2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND3C A3_D3 A3_D2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD3D A3_D4 A3_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the delayed edge
XMND3D A3_D4 A3_D3 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPR3A A3_RB A3_X  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; rising edge, drives one NAND2
XMPR3B A3_RB A3_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNR3A A3_RB A3_X  NR3  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNR3B NR3   A3_D3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPF3A A3_FB A3_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling edge, drives one NAND2
XMPF3B A3_FB A3_D4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNF3A A3_FB A3_B  NF3  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNF3B NF3   A3_D4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP3A A3_P  A3_RB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMPP3B A3_P  A3_FB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNP3A A3_P  A3_RB NP3  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNP3B NP3   A3_FB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two

* A4
XMPI4  A4_B  A4    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI4  A4_B  A4    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX4  A4_X  A4_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; delay line and edge gate
XMNX4  A4_X  A4_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPD4A A4_D1 A4_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; long channel sets the pulse width
XMND4A A4_D1 A4_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD4B A4_D2 A4_D1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND4B A4_D2 A4_D1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD4C A4_D3 A4_D2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND4C A4_D3 A4_D2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD4D A4_D4 A4_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the delayed edge
XMND4D A4_D4 A4_D3 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPR4A A4_RB A4_X  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; rising edge, drives one NAND2
XMPR4B A4_RB A4_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNR4A A4_RB A4_X  NR4  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNR4B NR4   A4_D3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPF4A A4_FB A4_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling edge, drives one NAND2
XMPF4B A4_FB A4_D4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNF4A A4_FB A4_B  NF4  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNF4B NF4   A4_D4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP4A A4_P  A4_RB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMPP4B A4_P  A4_FB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNP4A A4_P  A4_RB NP4  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNP4B NP4   A4_FB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two

* WE
XMPI5  WE_B  WE    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI5  WE_B  WE    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX5  WE_X  WE_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; delay line and edge gate and WED copy
XMNX5  WE_X  WE_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPD5A WE_D1 WE_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; long channel sets the pulse width
XMND5A WE_D1 WE_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD5B WE_D2 WE_D1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND5B WE_D2 WE_D1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD5C WE_D3 WE_D2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMND5C WE_D3 WE_D2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPD5D WE_D4 WE_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the delayed edge
XMND5D WE_D4 WE_D3 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPR5A WE_RB WE_X  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; rising edge, drives one NAND2
XMPR5B WE_RB WE_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNR5A WE_RB WE_X  NR5  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNR5B NR5   WE_D3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPF5A WE_FB WE_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling edge, drives one NAND2
XMPF5B WE_FB WE_D4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNF5A WE_FB WE_B  NF5  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNF5B NF5   WE_D4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP5A WE_P  WE_RB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMPP5B WE_P  WE_FB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNP5A WE_P  WE_RB NP5  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNP5B NP5   WE_FB VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two

* HOLD, falling edge only
XMPIH  HOLD_B  HOLD    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small load on the always-on net
XMNIH  HOLD_B  HOLD    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPXH  HOLD_X  HOLD_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives the delay line
XMNXH  HOLD_X  HOLD_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPDHA HOLD_D1 HOLD_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; long channel sets the pulse width
XMNDHA HOLD_D1 HOLD_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPDHB HOLD_D2 HOLD_D1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMNDHB HOLD_D2 HOLD_D1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPDHC HOLD_D3 HOLD_D2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.35u ng=1 ; as above
XMNDHC HOLD_D3 HOLD_D2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.35u ng=1 ; as above
XMPDHD HOLD_D4 HOLD_D3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the delayed edge
XMNDHD HOLD_D4 HOLD_D3 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPFHA HOLD_FB HOLD_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling edge, drives one inverter
XMPFHB HOLD_FB HOLD_D4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNFHA HOLD_FB HOLD_B  NFH  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNFHB NFH     HOLD_D4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPPH  HOLD_P  HOLD_FB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMNPH  HOLD_P  HOLD_FB VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Pulse OR
*----------------------------------------------------------------------
XMPO1A OR1A  A0_P   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of four
XMPO1B OR1B  A1_P   OR1A VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of four
XMPO1C OR1C  A2_P   OR1B VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of four
XMPO1D OR1_N A3_P   OR1C VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of four
XMNO1A OR1_N A0_P   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; starts the pulse
XMNO1B OR1_N A1_P   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMNO1C OR1_N A2_P   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMNO1D OR1_N A3_P   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPO2A OR2A  A4_P   VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; stack of three
XMPO2B OR2B  WE_P   OR2A VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; stack of three
XMPO2C OR2_N HOLD_P OR2B VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; stack of three
XMNO2A OR2_N A4_P   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; starts the pulse
XMNO2B OR2_N WE_P   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMNO2C OR2_N HOLD_P VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPO3A ATD   OR1_N  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; pulse generator set and LE gates plus wire
XMPO3B ATD   OR2_N  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; as above
XMNO3A ATD   OR1_N  NO3  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of two
XMNO3B NO3   OR2_N  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of two
CATD ATD VSS 3f ; estimate: 15 um Metal2 to the pulse generator

*----------------------------------------------------------------------
* Delayed WE
*----------------------------------------------------------------------
* WE_X passes through the gate types of the ATD path above and of the
* pulse generator from ATD to EQ, with their other inputs tied
* enabling, then through a margin of six inverters. WED rises only after
* EQ has risen for the same edge. WED falls with WE_X through the final
* NAND2, ahead of the EQ that the same edge starts, which ends the write.
XMPW1A W1   WE_X VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; copy of the edge NAND2
XMPW1B W1   VDDP VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above, tied off
XMNW1A W1   WE_X NW1  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMNW1B NW1  VDDP VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMPW2A W2   W1   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; copy of the pulse NAND2
XMPW2B W2   VDDP VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above, tied off
XMNW2A W2   W1   NW2  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMNW2B NW2  VDDP VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMPW3A PW3A VSS  VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; copy of the NOR3, tied off
XMPW3B PW3B VSS  PW3A VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above, tied off
XMPW3C W3   W2   PW3B VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW3  W3   W2   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPW4A W4   W3   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; copy of the ATD NAND2
XMPW4B W4   VDDP VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; as above, tied off
XMNW4A W4   W3   NW4  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above
XMNW4B NW4  VDDP VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above
CW4 W4 VSS 4f ; copy of the ATD wire and LE inverter load
XMPW5A PW5 VSS VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; copy of the set NOR2, tied off
XMPW5B W5  W4  PW5  VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; as above
XMNW5  W5  W4  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPW6  W6  W5  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; EQ set stage at half scale
XMNW6  W6  W5  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above
XMPW7  W7  W6  VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; EQ predriver at one quarter scale
XMNW7  W7  W6  VSS  VSS  sg13_lv_nmos w=0.75u l=0.13u ng=1 ; as above
XMPW8  W8  W7  VDDP VDDP sg13_lv_pmos w=1.75u l=0.13u ng=1 ; EQ driver at one eighth scale
XMNW8  W8  W7  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
CW8 W8 VSS 8f ; one eighth of the EQ load, so the copy keeps its edge rate
XMPM1 M1    W8    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; margin
XMNM1 M1    W8    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPM2 M2    M1    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM2 M2    M1    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPM3 M3    M2    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM3 M3    M2    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPM4 M4    M3    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM4 M4    M3    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPM5 M5    M4    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM5 M5    M4    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPM6 M6    M5    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM6 M6    M5    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPWA WED_N WE_X  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives the WED driver
XMPWB WED_N M6    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNWA WED_N WE_X  NWA  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two, fast end of write
XMNWB NWA   M6    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPWC WED   WED_N VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; WLEN and two WSEL gates plus wire
XMNWC WED   WED_N VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
CWED WED VSS 3f ; estimate: 15 um Metal2 to the pulse generator and section select

.ends twr_atd
