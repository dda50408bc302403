*----------------------------------------------------------------------
* twr_address_latch.sp  Five address latches open while EQ and WLOFF
*----------------------------------------------------------------------

.subckt twr_address_latch A0 A1 A2 A3 A4 EQ WLOFF AL0 AL1 AL2 AL3 AL4
+ ALB0 ALB1 ALB2 ALB3 ALB4 A_D0 A_D1 A_D2 A_D3 A_D4 VDDP VSS

*----------------------------------------------------------------------
* Latch enable
*----------------------------------------------------------------------
XMPE1 OPEN_B EQ     VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; five clocked inverters
XMPE2 OPEN_B WLOFF  VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNE1 OPEN_B EQ     NE1  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of two
XMNE2 NE1    WLOFF  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of two
XMPE3 OPEN   OPEN_B VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; ten clocked-inverter gates
XMNE3 OPEN   OPEN_B VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Address bits
*----------------------------------------------------------------------
* Each pin sees only the gates of its input inverter, so a high pin
* with VDDP at 0 V draws no current. The store node follows the pin
* while OPEN is high and is held by a clocked keeper otherwise.
*
* An address that changes as EQ ends must either hold EQ through its
* ATD pulse or find the latch closed. The input delay is therefore longer
* than the path from a pin through the ATD to the latch closing. Its
* stages are minimum-length inverters with gate loads, so it tracks the
* logic it races at every corner. A_D, the delayed copy at the latch
* input, goes back to the ATD, which holds ATD high while any A_D differs
* from its pin.

* bit 0
XMPI0  A_B0     A0       VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI0  A_B0     A0       VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPD01 AD0_1    A_B0     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; input delay
XMND01 AD0_1    A_B0     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN01 VSS      AD0_1    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP01 VDDP     AD0_1    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD02 AD0_2    AD0_1    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND02 AD0_2    AD0_1    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN02 VSS      AD0_2    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP02 VDDP     AD0_2    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD03 AD0_3    AD0_2    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND03 AD0_3    AD0_2    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN03 VSS      AD0_3    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP03 VDDP     AD0_3    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD04 A_D0     AD0_3    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; clocked inverter and ATD compare gates
XMND04 A_D0     AD0_3    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPC0A PC0      A_D0     VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; stack of two, overpowers the keeper
XMPC0B STORE0   OPEN_B   PC0  VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; as above
XMNC0B STORE0   OPEN     NC0  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNC0A NC0      A_D0     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPK0  STORE_B0 STORE0   VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; keeper and true output stage
XMNK0  STORE_B0 STORE0   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 ; as above
XMPF0A PF0      STORE_B0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMPF0B STORE0   OPEN     PF0  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMNF0B STORE0   OPEN_B   NF0  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMNF0A NF0      STORE_B0 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMPT0  AL0      STORE_B0 VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; two predecoder NAND2 inputs plus wire
XMNT0  AL0      STORE_B0 VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above
XMPB0  ALB0     STORE0   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; same as the true output
XMNB0  ALB0     STORE0   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above

* bit 1
XMPI1  A_B1     A1       VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI1  A_B1     A1       VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPD11 AD1_1    A_B1     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; input delay
XMND11 AD1_1    A_B1     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN11 VSS      AD1_1    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP11 VDDP     AD1_1    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD12 AD1_2    AD1_1    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND12 AD1_2    AD1_1    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN12 VSS      AD1_2    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP12 VDDP     AD1_2    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD13 AD1_3    AD1_2    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND13 AD1_3    AD1_2    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN13 VSS      AD1_3    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP13 VDDP     AD1_3    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD14 A_D1     AD1_3    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; clocked inverter and ATD compare gates
XMND14 A_D1     AD1_3    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPC1A PC1      A_D1     VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; stack of two, overpowers the keeper
XMPC1B STORE1   OPEN_B   PC1  VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; as above
XMNC1B STORE1   OPEN     NC1  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNC1A NC1      A_D1     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPK1  STORE_B1 STORE1   VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; keeper and true output stage
XMNK1  STORE_B1 STORE1   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 ; as above
XMPF1A PF1      STORE_B1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMPF1B STORE1   OPEN     PF1  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMNF1B STORE1   OPEN_B   NF1  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMNF1A NF1      STORE_B1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMPT1  AL1      STORE_B1 VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; two predecoder NAND2 inputs plus wire
XMNT1  AL1      STORE_B1 VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above
XMPB1  ALB1     STORE1   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; same as the true output
XMNB1  ALB1     STORE1   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above

* bit 2
XMPI2  A_B2     A2       VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI2  A_B2     A2       VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPD21 AD2_1    A_B2     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; input delay
XMND21 AD2_1    A_B2     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN21 VSS      AD2_1    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP21 VDDP     AD2_1    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD22 AD2_2    AD2_1    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND22 AD2_2    AD2_1    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN22 VSS      AD2_2    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP22 VDDP     AD2_2    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD23 AD2_3    AD2_2    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND23 AD2_3    AD2_2    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN23 VSS      AD2_3    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP23 VDDP     AD2_3    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD24 A_D2     AD2_3    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; clocked inverter and ATD compare gates
XMND24 A_D2     AD2_3    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPC2A PC2      A_D2     VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; stack of two, overpowers the keeper
XMPC2B STORE2   OPEN_B   PC2  VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; as above
XMNC2B STORE2   OPEN     NC2  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNC2A NC2      A_D2     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPK2  STORE_B2 STORE2   VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; keeper and true output stage
XMNK2  STORE_B2 STORE2   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 ; as above
XMPF2A PF2      STORE_B2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMPF2B STORE2   OPEN     PF2  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMNF2B STORE2   OPEN_B   NF2  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMNF2A NF2      STORE_B2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMPT2  AL2      STORE_B2 VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; two predecoder NAND2 inputs plus wire
XMNT2  AL2      STORE_B2 VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above
XMPB2  ALB2     STORE2   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; same as the true output
XMNB2  ALB2     STORE2   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above

* bit 3
XMPI3  A_B3     A3       VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI3  A_B3     A3       VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPD31 AD3_1    A_B3     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; input delay
XMND31 AD3_1    A_B3     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN31 VSS      AD3_1    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP31 VDDP     AD3_1    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD32 AD3_2    AD3_1    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND32 AD3_2    AD3_1    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN32 VSS      AD3_2    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP32 VDDP     AD3_2    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD33 AD3_3    AD3_2    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND33 AD3_3    AD3_2    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN33 VSS      AD3_3    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP33 VDDP     AD3_3    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD34 A_D3     AD3_3    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; clocked inverter and ATD compare gates
XMND34 A_D3     AD3_3    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPC3A PC3      A_D3     VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; stack of two, overpowers the keeper
XMPC3B STORE3   OPEN_B   PC3  VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; as above
XMNC3B STORE3   OPEN     NC3  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNC3A NC3      A_D3     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPK3  STORE_B3 STORE3   VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; keeper and true output stage
XMNK3  STORE_B3 STORE3   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 ; as above
XMPF3A PF3      STORE_B3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMPF3B STORE3   OPEN     PF3  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMNF3B STORE3   OPEN_B   NF3  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMNF3A NF3      STORE_B3 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMPT3  AL3      STORE_B3 VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; two predecoder NAND2 inputs plus wire
XMNT3  AL3      STORE_B3 VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above
XMPB3  ALB3     STORE3   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; same as the true output
XMNB3  ALB3     STORE3   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above

* bit 4
XMPI4  A_B4     A4       VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; small pin load
XMNI4  A_B4     A4       VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; small pin load
XMPD41 AD4_1    A_B4     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; input delay
XMND41 AD4_1    A_B4     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN41 VSS      AD4_1    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP41 VDDP     AD4_1    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD42 AD4_2    AD4_1    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND42 AD4_2    AD4_1    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN42 VSS      AD4_2    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP42 VDDP     AD4_2    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD43 AD4_3    AD4_2    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; as above
XMND43 AD4_3    AD4_2    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMCN43 VSS      AD4_3    VSS  VSS  sg13_lv_nmos w=1.40u l=0.35u ng=1 ; gate load, sets the stage delay
XMCP43 VDDP     AD4_3    VDDP VDDP sg13_lv_pmos w=1.40u l=0.35u ng=1 ; as above
XMPD44 A_D4     AD4_3    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; clocked inverter and ATD compare gates
XMND44 A_D4     AD4_3    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPC4A PC4      A_D4     VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; stack of two, overpowers the keeper
XMPC4B STORE4   OPEN_B   PC4  VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; as above
XMNC4B STORE4   OPEN     NC4  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMNC4A NC4      A_D4     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPK4  STORE_B4 STORE4   VDDP VDDP sg13_lv_pmos w=1.60u l=0.13u ng=1 ; keeper and true output stage
XMNK4  STORE_B4 STORE4   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u ng=1 ; as above
XMPF4A PF4      STORE_B4 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMPF4B STORE4   OPEN     PF4  VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; weak feedback
XMNF4B STORE4   OPEN_B   NF4  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMNF4A NF4      STORE_B4 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; weak feedback
XMPT4  AL4      STORE_B4 VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; section-select gates plus wire
XMNT4  AL4      STORE_B4 VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above
XMPB4  ALB4     STORE4   VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=2 ; same as the true output
XMNB4  ALB4     STORE4   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Output wires
*----------------------------------------------------------------------
CAL0  AL0  VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB0 ALB0 VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CAL1  AL1  VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB1 ALB1 VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CAL2  AL2  VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB2 ALB2 VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CAL3  AL3  VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CALB3 ALB3 VSS 3f ; estimate: 15 um Metal2 to the predecoder at 0.2 fF/um
CAL4  AL4  VSS 4f ; estimate: 20 um Metal2 to the section select at 0.2 fF/um
CALB4 ALB4 VSS 4f ; estimate: 20 um Metal2 to the section select at 0.2 fF/um

.ends twr_address_latch
