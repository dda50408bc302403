*----------------------------------------------------------------------
* twr_atd.sp  Address and WE transition detector, delayed WE
*----------------------------------------------------------------------

.subckt twr_atd A0 A1 A2 A3 A4 A_D0 A_D1 A_D2 A_D3 A_D4 WE HOLD ATD WED VDDP VSS

*----------------------------------------------------------------------
* Address compare
*----------------------------------------------------------------------
* Each bit compares its pin with A_D, the inverted copy that reaches its
* address latch through the latch's input delay, and requests ATD for as
* long as the two differ. A glitch of any width therefore holds ATD until
* the restored level has reached the latch.

* A0
XMPI0  A0_B  A0    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI0  A0_B  A0    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX0  A0_X  A0_B  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; two compare gates and the edge pulse, on the access path
XMNX0  A0_X  A0_B  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMPN0  A0_DN A_D0  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; two compare gates
XMNN0  A0_DN A_D0  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPC0A PC0   A0_X  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; AOI22, low while pin and latch input differ
XMPC0B PC0   A_D0  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC0C A0_S  A0_B  PC0   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC0D A0_S  A0_DN PC0   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMNC0A A0_S  A0_X  NC0A  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC0B NC0A  A_D0  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC0C A0_S  A0_B  NC0C  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC0D NC0C  A0_DN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP0  A0_P  A0_S  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMNP0  A0_P  A0_S  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

* A1
XMPI1  A1_B  A1    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI1  A1_B  A1    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX1  A1_X  A1_B  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; two compare gates and the edge pulse, on the access path
XMNX1  A1_X  A1_B  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMPN1  A1_DN A_D1  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; two compare gates
XMNN1  A1_DN A_D1  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPC1A PC1   A1_X  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; AOI22, low while pin and latch input differ
XMPC1B PC1   A_D1  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC1C A1_S  A1_B  PC1   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC1D A1_S  A1_DN PC1   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMNC1A A1_S  A1_X  NC1A  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC1B NC1A  A_D1  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC1C A1_S  A1_B  NC1C  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC1D NC1C  A1_DN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP1  A1_P  A1_S  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMNP1  A1_P  A1_S  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

* A2
XMPI2  A2_B  A2    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI2  A2_B  A2    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX2  A2_X  A2_B  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; two compare gates and the edge pulse, on the access path
XMNX2  A2_X  A2_B  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMPN2  A2_DN A_D2  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; two compare gates
XMNN2  A2_DN A_D2  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPC2A PC2   A2_X  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; AOI22, low while pin and latch input differ
XMPC2B PC2   A_D2  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC2C A2_S  A2_B  PC2   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC2D A2_S  A2_DN PC2   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMNC2A A2_S  A2_X  NC2A  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC2B NC2A  A_D2  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC2C A2_S  A2_B  NC2C  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC2D NC2C  A2_DN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP2  A2_P  A2_S  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMNP2  A2_P  A2_S  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

* A3
XMPI3  A3_B  A3    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI3  A3_B  A3    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX3  A3_X  A3_B  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; two compare gates and the edge pulse, on the access path
XMNX3  A3_X  A3_B  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMPN3  A3_DN A_D3  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; two compare gates
XMNN3  A3_DN A_D3  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPC3A PC3   A3_X  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; AOI22, low while pin and latch input differ
XMPC3B PC3   A_D3  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC3C A3_S  A3_B  PC3   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC3D A3_S  A3_DN PC3   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMNC3A A3_S  A3_X  NC3A  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC3B NC3A  A_D3  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC3C A3_S  A3_B  NC3C  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC3D NC3C  A3_DN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP3  A3_P  A3_S  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMNP3  A3_P  A3_S  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

* A4
XMPI4  A4_B  A4    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI4  A4_B  A4    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPX4  A4_X  A4_B  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; two compare gates and the edge pulse, on the access path
XMNX4  A4_X  A4_B  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMPN4  A4_DN A_D4  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; two compare gates
XMNN4  A4_DN A_D4  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPC4A PC4   A4_X  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; AOI22, low while pin and latch input differ
XMPC4B PC4   A_D4  VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC4C A4_S  A4_B  PC4   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMPC4D A4_S  A4_DN PC4   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; as above
XMNC4A A4_S  A4_X  NC4A  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC4B NC4A  A_D4  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC4C A4_S  A4_B  NC4C  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC4D NC4C  A4_DN VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPP4  A4_P  A4_S  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NOR input
XMNP4  A4_P  A4_S  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Address edge hold
*----------------------------------------------------------------------
* The compare alone leaves a gap in ATD after a short glitch, between the
* pin returning and the glitch reaching the latch input, in which EQ could
* end with the glitch still in the input delay. Every pin edge therefore
* discharges EDGE_N through a short pulse, and a weak pull-up recharges it
* in about four fifths of the input delay, so ATD holds from the last edge
* until the compare takes over. A clean edge ends its hold before the
* compare does.

* A0
XMPE01 A0_E1 A0_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; short delay for the edge pulse
XMNE01 A0_E1 A0_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE02 A0_E2 A0_E1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE02 A0_E2 A0_E1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE03 A0_E3 A0_E2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE03 A0_E3 A0_E2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMNH0A EDGE_N  A0_X  NH0A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; rising edge, stack of two
XMNH0B NH0A  A0_E3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMNH0C EDGE_N  A0_B  NH0C VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; falling edge, stack of two
XMNH0D NH0C  A0_E2 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above

* A1
XMPE11 A1_E1 A1_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; short delay for the edge pulse
XMNE11 A1_E1 A1_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE12 A1_E2 A1_E1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE12 A1_E2 A1_E1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE13 A1_E3 A1_E2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE13 A1_E3 A1_E2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMNH1A EDGE_N  A1_X  NH1A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; rising edge, stack of two
XMNH1B NH1A  A1_E3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMNH1C EDGE_N  A1_B  NH1C VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; falling edge, stack of two
XMNH1D NH1C  A1_E2 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above

* A2
XMPE21 A2_E1 A2_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; short delay for the edge pulse
XMNE21 A2_E1 A2_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE22 A2_E2 A2_E1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE22 A2_E2 A2_E1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE23 A2_E3 A2_E2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE23 A2_E3 A2_E2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMNH2A EDGE_N  A2_X  NH2A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; rising edge, stack of two
XMNH2B NH2A  A2_E3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMNH2C EDGE_N  A2_B  NH2C VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; falling edge, stack of two
XMNH2D NH2C  A2_E2 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above

* A3
XMPE31 A3_E1 A3_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; short delay for the edge pulse
XMNE31 A3_E1 A3_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE32 A3_E2 A3_E1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE32 A3_E2 A3_E1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE33 A3_E3 A3_E2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE33 A3_E3 A3_E2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMNH3A EDGE_N  A3_X  NH3A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; rising edge, stack of two
XMNH3B NH3A  A3_E3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMNH3C EDGE_N  A3_B  NH3C VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; falling edge, stack of two
XMNH3D NH3C  A3_E2 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above

* A4
XMPE41 A4_E1 A4_X  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; short delay for the edge pulse
XMNE41 A4_E1 A4_X  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE42 A4_E2 A4_E1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE42 A4_E2 A4_E1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPE43 A4_E3 A4_E2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMNE43 A4_E3 A4_E2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMNH4A EDGE_N  A4_X  NH4A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; rising edge, stack of two
XMNH4B NH4A  A4_E3 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above
XMNH4C EDGE_N  A4_B  NH4C VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ; falling edge, stack of two
XMNH4D NH4C  A4_E2 VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above

XMPHW EDGE_N  VSS    VDDP VDDP sg13_lv_pmos w=0.15u l=0.20u ng=1 ; weak recharge, sets the hold
XMPHS EDGE_M  EDGE_N VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; sharpens the slow recharge
XMNHS EDGE_M  EDGE_N VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPHT EDGE_S  EDGE_M VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NAND4 input
XMNHT EDGE_S  EDGE_M VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Edge detectors
*----------------------------------------------------------------------
* WE and HOLD drive only the gates of one small inverter each. A
* four-stage delay line sets the pulse width, and two NAND2 gates catch
* the rising and the falling edge.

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
* The address half is split in pairs, so ATD falls through short stacks
* once the last latch input has arrived.
XMPO0A OR0A  A0_P   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two
XMPO0B OR0_N A1_P   OR0A VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two
XMNO0A OR0_N A0_P   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; starts the pulse
XMNO0B OR0_N A1_P   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPO1A OR1A  A2_P   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two
XMPO1B OR1_N A3_P   OR1A VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two
XMNO1A OR1_N A2_P   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; starts the pulse
XMNO1B OR1_N A3_P   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPO2A OR2A  A4_P   VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; stack of three
XMPO2B OR2B  WE_P   OR2A VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; stack of three
XMPO2C OR2_N HOLD_P OR2B VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; stack of three
XMNO2A OR2_N A4_P   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; starts the pulse
XMNO2B OR2_N WE_P   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNO2C OR2_N HOLD_P VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPO3A ATD   OR0_N  VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; pulse generator set and LE gates plus wire
XMPO3B ATD   OR1_N  VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; as above
XMPO3C ATD   OR2_N  VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; as above
XMPO3D ATD   EDGE_S VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; as above
XMNO3A ATD   OR0_N  NO3A VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; stack of four
XMNO3B NO3A  OR1_N  NO3B VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; stack of four
XMNO3C NO3B  OR2_N  NO3C VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; stack of four
XMNO3D NO3C  EDGE_S VSS  VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; stack of four, the early input
CATD ATD VSS 3f ; estimate: 15 um Metal2 to the pulse generator

*----------------------------------------------------------------------
* Delayed WE
*----------------------------------------------------------------------
* WE_X passes through the gate types of the ATD path above and of the
* pulse generator from ATD to EQ, with their other inputs tied
* enabling, then through a margin of six inverters. WED rises only after
* EQ has risen for the same edge. WED falls with WE_X through the final
* NAND2, ahead of the EQ that the same edge starts, which ends the write.
* While WE is low, WE_K forces every second stage of the copy high and the
* stage after it follows, so the copy is back at rest two gate delays
* after WE_K falls. Left to follow WE_X down through all its stages, the
* copy still held the last write when a short WE low time ended, and WED
* rose for the next write ahead of its EQ, into the old address.
XMPK1 WE_KB WE_X  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; copy reset buffer, light load on WE_X
XMNK1 WE_KB WE_X  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPK2 WE_K  WE_KB VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; drives the gates of twelve reset devices
XMNK2 WE_K  WE_KB VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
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
XMNW3  W3   W2   NW3  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNW3R NW3  WE_K VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; reset, stack of two
XMPW3R W3   WE_K VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; reset, drives the NAND4 copy
XMPW4A W4   W3   VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; copy of the ATD NAND4
XMPW4B W4   VDDP VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; as above, tied off
XMPW4C W4   VDDP VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; as above, tied off
XMPW4D W4   VDDP VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; as above, tied off
XMNW4A W4   VDDP NW4A VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; as above, tied on
XMNW4B NW4A VDDP NW4B VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; as above, tied on
XMNW4C NW4B W3   NW4C VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; as above, same place in the stack
XMNW4D NW4C VDDP VSS  VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; as above, tied on
XMLW4P VDDP W4 VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; copy of the ATD_B inverter gates
XMLW4N VSS  W4 VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMLW4W VSS  W4 VSS  VSS  sg13_lv_nmos w=0.60u l=0.30u ng=1 ; gate load for the 3 fF ATD wire estimate
XMPW5A PW5 VSS VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; copy of the set NOR2, tied off
XMPW5B W5  W4  PW5  VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; as above
XMNW5  W5  W4  NW5  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNW5R NW5 WE_K VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; reset, stack of two
XMPW5R W5  WE_K VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; reset, drives the EQ set copy
XMPW6  W6  W5  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; EQ set stage at half scale
XMNW6  W6  W5  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above
XMPW7  W7  W6  VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; EQ predriver at one quarter scale
XMNW7  W7  W6  NW7  VSS  sg13_lv_nmos w=0.75u l=0.13u ng=1 ; as above
XMNW7R NW7 WE_K VSS  VSS  sg13_lv_nmos w=0.75u l=0.13u ng=1 ; reset, stack of two
XMPW7R W7  WE_K VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
XMPW8  W8  W7  VDDP VDDP sg13_lv_pmos w=1.75u l=0.13u ng=1 ; EQ driver at one eighth scale
XMNW8  W8  W7  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
* W8 carries one eighth of the EQ load, so the copy keeps the edge rate
* of EQ: one sense-amplifier EQ inverter, and gate loads for an eighth of
* the latch-enable, decode-timer and section-select gates and of the wire.
XMLW8P VDDP W8 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; copy of a sense-amplifier EQ inverter
XMLW8N VSS  W8 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMLW8G VDDP W8 VDDP VDDP sg13_lv_pmos w=0.70u l=0.13u ng=1 ; an eighth of the other EQ gates
XMLW8W VSS  W8 VSS  VSS  sg13_lv_nmos w=0.30u l=0.30u ng=1 ; gate load for an eighth of the 10 fF EQ wire
XMPM1 M1    W8    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; margin
XMNM1 M1    W8    NM1  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNM1R NM1   WE_K  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; reset, stack of two
XMPM1R M1    WE_K  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
XMPM2 M2    M1    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM2 M2    M1    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPM3 M3    M2    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM3 M3    M2    NM3  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNM3R NM3   WE_K  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; reset, stack of two
XMPM3R M3    WE_K  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
XMPM4 M4    M3    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM4 M4    M3    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPM5 M5    M4    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMNM5 M5    M4    NM5  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNM5R NM5   WE_K  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; reset, stack of two
XMPM5R M5    WE_K  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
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
