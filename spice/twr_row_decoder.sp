*----------------------------------------------------------------------
* twr_row_decoder.sp  Static 2+2 predecode and 16 MWL_B drivers
*----------------------------------------------------------------------

.subckt twr_row_decoder AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3
+ MWL_B0 MWL_B1 MWL_B2 MWL_B3 MWL_B4 MWL_B5 MWL_B6 MWL_B7
+ MWL_B8 MWL_B9 MWL_B10 MWL_B11 MWL_B12 MWL_B13 MWL_B14 MWL_B15
+ VDDP VSS

*----------------------------------------------------------------------
* Predecode
*----------------------------------------------------------------------

* AL1:AL0 to PD0_0..PD0_3
XMPD00A PD0_0_B ALB0    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD00B PD0_0_B ALB1    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND00A PD0_0_B ALB0    ND00 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND00B ND00    ALB1    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI00  PD0_0   PD0_0_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI00  PD0_0   PD0_0_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above
XMPD01A PD0_1_B AL0     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD01B PD0_1_B ALB1    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND01A PD0_1_B AL0     ND01 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND01B ND01    ALB1    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI01  PD0_1   PD0_1_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI01  PD0_1   PD0_1_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above
XMPD02A PD0_2_B ALB0    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD02B PD0_2_B AL1     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND02A PD0_2_B ALB0    ND02 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND02B ND02    AL1     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI02  PD0_2   PD0_2_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI02  PD0_2   PD0_2_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above
XMPD03A PD0_3_B AL0     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD03B PD0_3_B AL1     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND03A PD0_3_B AL0     ND03 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND03B ND03    AL1     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI03  PD0_3   PD0_3_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI03  PD0_3   PD0_3_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above

* AL3:AL2 to PD1_0..PD1_3
XMPD10A PD1_0_B ALB2    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD10B PD1_0_B ALB3    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND10A PD1_0_B ALB2    ND10 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND10B ND10    ALB3    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI10  PD1_0   PD1_0_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI10  PD1_0   PD1_0_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above
XMPD11A PD1_1_B AL2     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD11B PD1_1_B ALB3    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND11A PD1_1_B AL2     ND11 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND11B ND11    ALB3    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI11  PD1_1   PD1_1_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI11  PD1_1   PD1_1_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above
XMPD12A PD1_2_B ALB2    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD12B PD1_2_B AL3     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND12A PD1_2_B ALB2    ND12 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND12B ND12    AL3     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI12  PD1_2   PD1_2_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI12  PD1_2   PD1_2_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above
XMPD13A PD1_3_B AL2     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPD13B PD1_3_B AL3     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND13A PD1_3_B AL2     ND13 VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND13B ND13    AL3     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPI13  PD1_3   PD1_3_B VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; four driver NAND2 inputs plus wire
XMNI13  PD1_3   PD1_3_B VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=2 ; as above

*----------------------------------------------------------------------
* Main word-line drivers
*----------------------------------------------------------------------
* MWL_B r is low for row r = 4 AL3:AL2 + AL1:AL0. The selected line
* falls through the NMOS stack, which sets the start of the SWL. Each
* NMOS is one finger, because the drawn gates lie along the row.

* row 0
XMPW0A MWL_B0 PD0_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW0B MWL_B0 PD1_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW0A MWL_B0 PD0_0 NW0  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW0B NW0    PD1_0 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 1
XMPW1A MWL_B1 PD0_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW1B MWL_B1 PD1_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW1A MWL_B1 PD0_1 NW1  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW1B NW1    PD1_0 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 2
XMPW2A MWL_B2 PD0_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW2B MWL_B2 PD1_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW2A MWL_B2 PD0_2 NW2  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW2B NW2    PD1_0 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 3
XMPW3A MWL_B3 PD0_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW3B MWL_B3 PD1_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW3A MWL_B3 PD0_3 NW3  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW3B NW3    PD1_0 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 4
XMPW4A MWL_B4 PD0_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW4B MWL_B4 PD1_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW4A MWL_B4 PD0_0 NW4  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW4B NW4    PD1_1 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 5
XMPW5A MWL_B5 PD0_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW5B MWL_B5 PD1_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW5A MWL_B5 PD0_1 NW5  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW5B NW5    PD1_1 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 6
XMPW6A MWL_B6 PD0_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW6B MWL_B6 PD1_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW6A MWL_B6 PD0_2 NW6  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW6B NW6    PD1_1 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 7
XMPW7A MWL_B7 PD0_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW7B MWL_B7 PD1_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW7A MWL_B7 PD0_3 NW7  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW7B NW7    PD1_1 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 8
XMPW8A MWL_B8 PD0_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW8B MWL_B8 PD1_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW8A MWL_B8 PD0_0 NW8  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW8B NW8    PD1_2 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 9
XMPW9A MWL_B9 PD0_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW9B MWL_B9 PD1_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW9A MWL_B9 PD0_1 NW9  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW9B NW9    PD1_2 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 10
XMPW10A MWL_B10 PD0_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW10B MWL_B10 PD1_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW10A MWL_B10 PD0_2 NW10 VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW10B NW10    PD1_2 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 11
XMPW11A MWL_B11 PD0_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW11B MWL_B11 PD1_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW11A MWL_B11 PD0_3 NW11 VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW11B NW11    PD1_2 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 12
XMPW12A MWL_B12 PD0_0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW12B MWL_B12 PD1_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW12A MWL_B12 PD0_0 NW12 VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW12B NW12    PD1_3 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 13
XMPW13A MWL_B13 PD0_1 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW13B MWL_B13 PD1_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW13A MWL_B13 PD0_1 NW13 VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW13B NW13    PD1_3 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 14
XMPW14A MWL_B14 PD0_2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW14B MWL_B14 PD1_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW14A MWL_B14 PD0_2 NW14 VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW14B NW14    PD1_3 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* row 15
XMPW15A MWL_B15 PD0_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; releases a deselected row
XMPW15B MWL_B15 PD1_3 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; as above
XMNW15A MWL_B15 PD0_3 NW15 VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; stack of two into two NOR inputs and the MWL wire
XMNW15B NW15    PD1_3 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

.ends twr_row_decoder
