*----------------------------------------------------------------------
* twr_core.sp  16 x 16 array, written by twr_core_gen.py
*----------------------------------------------------------------------
.subckt twr_core MWL_B0 MWL_B1 MWL_B2 MWL_B3 MWL_B4 MWL_B5 MWL_B6 MWL_B7
+ MWL_B8 MWL_B9 MWL_B10 MWL_B11 MWL_B12 MWL_B13 MWL_B14 MWL_B15 SEC_B0
+ SEC_B1 PRE_B0 PRE_B1 CLAMP BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9
+ BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VDDP VSS

*----------------------------------------------------------------------
* Section word-line gates (SWL<row>_<section>)
*----------------------------------------------------------------------
XGATE0_0   MWL_B0   SEC_B0 CLAMP SWL0_0   VDDP VSS twr_section_gate
XGATE0_1   MWL_B0   SEC_B1 CLAMP SWL0_1   VDDP VSS twr_section_gate
XGATE1_0   MWL_B1   SEC_B0 CLAMP SWL1_0   VDDP VSS twr_section_gate
XGATE1_1   MWL_B1   SEC_B1 CLAMP SWL1_1   VDDP VSS twr_section_gate
XGATE2_0   MWL_B2   SEC_B0 CLAMP SWL2_0   VDDP VSS twr_section_gate
XGATE2_1   MWL_B2   SEC_B1 CLAMP SWL2_1   VDDP VSS twr_section_gate
XGATE3_0   MWL_B3   SEC_B0 CLAMP SWL3_0   VDDP VSS twr_section_gate
XGATE3_1   MWL_B3   SEC_B1 CLAMP SWL3_1   VDDP VSS twr_section_gate
XGATE4_0   MWL_B4   SEC_B0 CLAMP SWL4_0   VDDP VSS twr_section_gate
XGATE4_1   MWL_B4   SEC_B1 CLAMP SWL4_1   VDDP VSS twr_section_gate
XGATE5_0   MWL_B5   SEC_B0 CLAMP SWL5_0   VDDP VSS twr_section_gate
XGATE5_1   MWL_B5   SEC_B1 CLAMP SWL5_1   VDDP VSS twr_section_gate
XGATE6_0   MWL_B6   SEC_B0 CLAMP SWL6_0   VDDP VSS twr_section_gate
XGATE6_1   MWL_B6   SEC_B1 CLAMP SWL6_1   VDDP VSS twr_section_gate
XGATE7_0   MWL_B7   SEC_B0 CLAMP SWL7_0   VDDP VSS twr_section_gate
XGATE7_1   MWL_B7   SEC_B1 CLAMP SWL7_1   VDDP VSS twr_section_gate
XGATE8_0   MWL_B8   SEC_B0 CLAMP SWL8_0   VDDP VSS twr_section_gate
XGATE8_1   MWL_B8   SEC_B1 CLAMP SWL8_1   VDDP VSS twr_section_gate
XGATE9_0   MWL_B9   SEC_B0 CLAMP SWL9_0   VDDP VSS twr_section_gate
XGATE9_1   MWL_B9   SEC_B1 CLAMP SWL9_1   VDDP VSS twr_section_gate
XGATE10_0   MWL_B10  SEC_B0 CLAMP SWL10_0   VDDP VSS twr_section_gate
XGATE10_1   MWL_B10  SEC_B1 CLAMP SWL10_1   VDDP VSS twr_section_gate
XGATE11_0   MWL_B11  SEC_B0 CLAMP SWL11_0   VDDP VSS twr_section_gate
XGATE11_1   MWL_B11  SEC_B1 CLAMP SWL11_1   VDDP VSS twr_section_gate
XGATE12_0   MWL_B12  SEC_B0 CLAMP SWL12_0   VDDP VSS twr_section_gate
XGATE12_1   MWL_B12  SEC_B1 CLAMP SWL12_1   VDDP VSS twr_section_gate
XGATE13_0   MWL_B13  SEC_B0 CLAMP SWL13_0   VDDP VSS twr_section_gate
XGATE13_1   MWL_B13  SEC_B1 CLAMP SWL13_1   VDDP VSS twr_section_gate
XGATE14_0   MWL_B14  SEC_B0 CLAMP SWL14_0   VDDP VSS twr_section_gate
XGATE14_1   MWL_B14  SEC_B1 CLAMP SWL14_1   VDDP VSS twr_section_gate
XGATE15_0   MWL_B15  SEC_B0 CLAMP SWL15_0   VDDP VSS twr_section_gate
XGATE15_1   MWL_B15  SEC_B1 CLAMP SWL15_1   VDDP VSS twr_section_gate

*----------------------------------------------------------------------
* Bit-line precharge
*----------------------------------------------------------------------
XPRE0   BL0   BLB0   PRE_B0 VDDP twr_precharge
XPRE1   BL1   BLB1   PRE_B0 VDDP twr_precharge
XPRE2   BL2   BLB2   PRE_B0 VDDP twr_precharge
XPRE3   BL3   BLB3   PRE_B0 VDDP twr_precharge
XPRE4   BL4   BLB4   PRE_B0 VDDP twr_precharge
XPRE5   BL5   BLB5   PRE_B0 VDDP twr_precharge
XPRE6   BL6   BLB6   PRE_B0 VDDP twr_precharge
XPRE7   BL7   BLB7   PRE_B0 VDDP twr_precharge
XPRE8   BL8   BLB8   PRE_B1 VDDP twr_precharge
XPRE9   BL9   BLB9   PRE_B1 VDDP twr_precharge
XPRE10  BL10  BLB10  PRE_B1 VDDP twr_precharge
XPRE11  BL11  BLB11  PRE_B1 VDDP twr_precharge
XPRE12  BL12  BLB12  PRE_B1 VDDP twr_precharge
XPRE13  BL13  BLB13  PRE_B1 VDDP twr_precharge
XPRE14  BL14  BLB14  PRE_B1 VDDP twr_precharge
XPRE15  BL15  BLB15  PRE_B1 VDDP twr_precharge

*----------------------------------------------------------------------
* Cells (XCELL<row>_<column>)
*----------------------------------------------------------------------
XCELL0_0   BL0   BLB0   SWL0_0   VDD VSS twr_bitcell
XCELL0_1   BL1   BLB1   SWL0_0   VDD VSS twr_bitcell
XCELL0_2   BL2   BLB2   SWL0_0   VDD VSS twr_bitcell
XCELL0_3   BL3   BLB3   SWL0_0   VDD VSS twr_bitcell
XCELL0_4   BL4   BLB4   SWL0_0   VDD VSS twr_bitcell
XCELL0_5   BL5   BLB5   SWL0_0   VDD VSS twr_bitcell
XCELL0_6   BL6   BLB6   SWL0_0   VDD VSS twr_bitcell
XCELL0_7   BL7   BLB7   SWL0_0   VDD VSS twr_bitcell
XCELL0_8   BL8   BLB8   SWL0_1   VDD VSS twr_bitcell
XCELL0_9   BL9   BLB9   SWL0_1   VDD VSS twr_bitcell
XCELL0_10  BL10  BLB10  SWL0_1   VDD VSS twr_bitcell
XCELL0_11  BL11  BLB11  SWL0_1   VDD VSS twr_bitcell
XCELL0_12  BL12  BLB12  SWL0_1   VDD VSS twr_bitcell
XCELL0_13  BL13  BLB13  SWL0_1   VDD VSS twr_bitcell
XCELL0_14  BL14  BLB14  SWL0_1   VDD VSS twr_bitcell
XCELL0_15  BL15  BLB15  SWL0_1   VDD VSS twr_bitcell

XCELL1_0   BL0   BLB0   SWL1_0   VDD VSS twr_bitcell
XCELL1_1   BL1   BLB1   SWL1_0   VDD VSS twr_bitcell
XCELL1_2   BL2   BLB2   SWL1_0   VDD VSS twr_bitcell
XCELL1_3   BL3   BLB3   SWL1_0   VDD VSS twr_bitcell
XCELL1_4   BL4   BLB4   SWL1_0   VDD VSS twr_bitcell
XCELL1_5   BL5   BLB5   SWL1_0   VDD VSS twr_bitcell
XCELL1_6   BL6   BLB6   SWL1_0   VDD VSS twr_bitcell
XCELL1_7   BL7   BLB7   SWL1_0   VDD VSS twr_bitcell
XCELL1_8   BL8   BLB8   SWL1_1   VDD VSS twr_bitcell
XCELL1_9   BL9   BLB9   SWL1_1   VDD VSS twr_bitcell
XCELL1_10  BL10  BLB10  SWL1_1   VDD VSS twr_bitcell
XCELL1_11  BL11  BLB11  SWL1_1   VDD VSS twr_bitcell
XCELL1_12  BL12  BLB12  SWL1_1   VDD VSS twr_bitcell
XCELL1_13  BL13  BLB13  SWL1_1   VDD VSS twr_bitcell
XCELL1_14  BL14  BLB14  SWL1_1   VDD VSS twr_bitcell
XCELL1_15  BL15  BLB15  SWL1_1   VDD VSS twr_bitcell

XCELL2_0   BL0   BLB0   SWL2_0   VDD VSS twr_bitcell
XCELL2_1   BL1   BLB1   SWL2_0   VDD VSS twr_bitcell
XCELL2_2   BL2   BLB2   SWL2_0   VDD VSS twr_bitcell
XCELL2_3   BL3   BLB3   SWL2_0   VDD VSS twr_bitcell
XCELL2_4   BL4   BLB4   SWL2_0   VDD VSS twr_bitcell
XCELL2_5   BL5   BLB5   SWL2_0   VDD VSS twr_bitcell
XCELL2_6   BL6   BLB6   SWL2_0   VDD VSS twr_bitcell
XCELL2_7   BL7   BLB7   SWL2_0   VDD VSS twr_bitcell
XCELL2_8   BL8   BLB8   SWL2_1   VDD VSS twr_bitcell
XCELL2_9   BL9   BLB9   SWL2_1   VDD VSS twr_bitcell
XCELL2_10  BL10  BLB10  SWL2_1   VDD VSS twr_bitcell
XCELL2_11  BL11  BLB11  SWL2_1   VDD VSS twr_bitcell
XCELL2_12  BL12  BLB12  SWL2_1   VDD VSS twr_bitcell
XCELL2_13  BL13  BLB13  SWL2_1   VDD VSS twr_bitcell
XCELL2_14  BL14  BLB14  SWL2_1   VDD VSS twr_bitcell
XCELL2_15  BL15  BLB15  SWL2_1   VDD VSS twr_bitcell

XCELL3_0   BL0   BLB0   SWL3_0   VDD VSS twr_bitcell
XCELL3_1   BL1   BLB1   SWL3_0   VDD VSS twr_bitcell
XCELL3_2   BL2   BLB2   SWL3_0   VDD VSS twr_bitcell
XCELL3_3   BL3   BLB3   SWL3_0   VDD VSS twr_bitcell
XCELL3_4   BL4   BLB4   SWL3_0   VDD VSS twr_bitcell
XCELL3_5   BL5   BLB5   SWL3_0   VDD VSS twr_bitcell
XCELL3_6   BL6   BLB6   SWL3_0   VDD VSS twr_bitcell
XCELL3_7   BL7   BLB7   SWL3_0   VDD VSS twr_bitcell
XCELL3_8   BL8   BLB8   SWL3_1   VDD VSS twr_bitcell
XCELL3_9   BL9   BLB9   SWL3_1   VDD VSS twr_bitcell
XCELL3_10  BL10  BLB10  SWL3_1   VDD VSS twr_bitcell
XCELL3_11  BL11  BLB11  SWL3_1   VDD VSS twr_bitcell
XCELL3_12  BL12  BLB12  SWL3_1   VDD VSS twr_bitcell
XCELL3_13  BL13  BLB13  SWL3_1   VDD VSS twr_bitcell
XCELL3_14  BL14  BLB14  SWL3_1   VDD VSS twr_bitcell
XCELL3_15  BL15  BLB15  SWL3_1   VDD VSS twr_bitcell

XCELL4_0   BL0   BLB0   SWL4_0   VDD VSS twr_bitcell
XCELL4_1   BL1   BLB1   SWL4_0   VDD VSS twr_bitcell
XCELL4_2   BL2   BLB2   SWL4_0   VDD VSS twr_bitcell
XCELL4_3   BL3   BLB3   SWL4_0   VDD VSS twr_bitcell
XCELL4_4   BL4   BLB4   SWL4_0   VDD VSS twr_bitcell
XCELL4_5   BL5   BLB5   SWL4_0   VDD VSS twr_bitcell
XCELL4_6   BL6   BLB6   SWL4_0   VDD VSS twr_bitcell
XCELL4_7   BL7   BLB7   SWL4_0   VDD VSS twr_bitcell
XCELL4_8   BL8   BLB8   SWL4_1   VDD VSS twr_bitcell
XCELL4_9   BL9   BLB9   SWL4_1   VDD VSS twr_bitcell
XCELL4_10  BL10  BLB10  SWL4_1   VDD VSS twr_bitcell
XCELL4_11  BL11  BLB11  SWL4_1   VDD VSS twr_bitcell
XCELL4_12  BL12  BLB12  SWL4_1   VDD VSS twr_bitcell
XCELL4_13  BL13  BLB13  SWL4_1   VDD VSS twr_bitcell
XCELL4_14  BL14  BLB14  SWL4_1   VDD VSS twr_bitcell
XCELL4_15  BL15  BLB15  SWL4_1   VDD VSS twr_bitcell

XCELL5_0   BL0   BLB0   SWL5_0   VDD VSS twr_bitcell
XCELL5_1   BL1   BLB1   SWL5_0   VDD VSS twr_bitcell
XCELL5_2   BL2   BLB2   SWL5_0   VDD VSS twr_bitcell
XCELL5_3   BL3   BLB3   SWL5_0   VDD VSS twr_bitcell
XCELL5_4   BL4   BLB4   SWL5_0   VDD VSS twr_bitcell
XCELL5_5   BL5   BLB5   SWL5_0   VDD VSS twr_bitcell
XCELL5_6   BL6   BLB6   SWL5_0   VDD VSS twr_bitcell
XCELL5_7   BL7   BLB7   SWL5_0   VDD VSS twr_bitcell
XCELL5_8   BL8   BLB8   SWL5_1   VDD VSS twr_bitcell
XCELL5_9   BL9   BLB9   SWL5_1   VDD VSS twr_bitcell
XCELL5_10  BL10  BLB10  SWL5_1   VDD VSS twr_bitcell
XCELL5_11  BL11  BLB11  SWL5_1   VDD VSS twr_bitcell
XCELL5_12  BL12  BLB12  SWL5_1   VDD VSS twr_bitcell
XCELL5_13  BL13  BLB13  SWL5_1   VDD VSS twr_bitcell
XCELL5_14  BL14  BLB14  SWL5_1   VDD VSS twr_bitcell
XCELL5_15  BL15  BLB15  SWL5_1   VDD VSS twr_bitcell

XCELL6_0   BL0   BLB0   SWL6_0   VDD VSS twr_bitcell
XCELL6_1   BL1   BLB1   SWL6_0   VDD VSS twr_bitcell
XCELL6_2   BL2   BLB2   SWL6_0   VDD VSS twr_bitcell
XCELL6_3   BL3   BLB3   SWL6_0   VDD VSS twr_bitcell
XCELL6_4   BL4   BLB4   SWL6_0   VDD VSS twr_bitcell
XCELL6_5   BL5   BLB5   SWL6_0   VDD VSS twr_bitcell
XCELL6_6   BL6   BLB6   SWL6_0   VDD VSS twr_bitcell
XCELL6_7   BL7   BLB7   SWL6_0   VDD VSS twr_bitcell
XCELL6_8   BL8   BLB8   SWL6_1   VDD VSS twr_bitcell
XCELL6_9   BL9   BLB9   SWL6_1   VDD VSS twr_bitcell
XCELL6_10  BL10  BLB10  SWL6_1   VDD VSS twr_bitcell
XCELL6_11  BL11  BLB11  SWL6_1   VDD VSS twr_bitcell
XCELL6_12  BL12  BLB12  SWL6_1   VDD VSS twr_bitcell
XCELL6_13  BL13  BLB13  SWL6_1   VDD VSS twr_bitcell
XCELL6_14  BL14  BLB14  SWL6_1   VDD VSS twr_bitcell
XCELL6_15  BL15  BLB15  SWL6_1   VDD VSS twr_bitcell

XCELL7_0   BL0   BLB0   SWL7_0   VDD VSS twr_bitcell
XCELL7_1   BL1   BLB1   SWL7_0   VDD VSS twr_bitcell
XCELL7_2   BL2   BLB2   SWL7_0   VDD VSS twr_bitcell
XCELL7_3   BL3   BLB3   SWL7_0   VDD VSS twr_bitcell
XCELL7_4   BL4   BLB4   SWL7_0   VDD VSS twr_bitcell
XCELL7_5   BL5   BLB5   SWL7_0   VDD VSS twr_bitcell
XCELL7_6   BL6   BLB6   SWL7_0   VDD VSS twr_bitcell
XCELL7_7   BL7   BLB7   SWL7_0   VDD VSS twr_bitcell
XCELL7_8   BL8   BLB8   SWL7_1   VDD VSS twr_bitcell
XCELL7_9   BL9   BLB9   SWL7_1   VDD VSS twr_bitcell
XCELL7_10  BL10  BLB10  SWL7_1   VDD VSS twr_bitcell
XCELL7_11  BL11  BLB11  SWL7_1   VDD VSS twr_bitcell
XCELL7_12  BL12  BLB12  SWL7_1   VDD VSS twr_bitcell
XCELL7_13  BL13  BLB13  SWL7_1   VDD VSS twr_bitcell
XCELL7_14  BL14  BLB14  SWL7_1   VDD VSS twr_bitcell
XCELL7_15  BL15  BLB15  SWL7_1   VDD VSS twr_bitcell

XCELL8_0   BL0   BLB0   SWL8_0   VDD VSS twr_bitcell
XCELL8_1   BL1   BLB1   SWL8_0   VDD VSS twr_bitcell
XCELL8_2   BL2   BLB2   SWL8_0   VDD VSS twr_bitcell
XCELL8_3   BL3   BLB3   SWL8_0   VDD VSS twr_bitcell
XCELL8_4   BL4   BLB4   SWL8_0   VDD VSS twr_bitcell
XCELL8_5   BL5   BLB5   SWL8_0   VDD VSS twr_bitcell
XCELL8_6   BL6   BLB6   SWL8_0   VDD VSS twr_bitcell
XCELL8_7   BL7   BLB7   SWL8_0   VDD VSS twr_bitcell
XCELL8_8   BL8   BLB8   SWL8_1   VDD VSS twr_bitcell
XCELL8_9   BL9   BLB9   SWL8_1   VDD VSS twr_bitcell
XCELL8_10  BL10  BLB10  SWL8_1   VDD VSS twr_bitcell
XCELL8_11  BL11  BLB11  SWL8_1   VDD VSS twr_bitcell
XCELL8_12  BL12  BLB12  SWL8_1   VDD VSS twr_bitcell
XCELL8_13  BL13  BLB13  SWL8_1   VDD VSS twr_bitcell
XCELL8_14  BL14  BLB14  SWL8_1   VDD VSS twr_bitcell
XCELL8_15  BL15  BLB15  SWL8_1   VDD VSS twr_bitcell

XCELL9_0   BL0   BLB0   SWL9_0   VDD VSS twr_bitcell
XCELL9_1   BL1   BLB1   SWL9_0   VDD VSS twr_bitcell
XCELL9_2   BL2   BLB2   SWL9_0   VDD VSS twr_bitcell
XCELL9_3   BL3   BLB3   SWL9_0   VDD VSS twr_bitcell
XCELL9_4   BL4   BLB4   SWL9_0   VDD VSS twr_bitcell
XCELL9_5   BL5   BLB5   SWL9_0   VDD VSS twr_bitcell
XCELL9_6   BL6   BLB6   SWL9_0   VDD VSS twr_bitcell
XCELL9_7   BL7   BLB7   SWL9_0   VDD VSS twr_bitcell
XCELL9_8   BL8   BLB8   SWL9_1   VDD VSS twr_bitcell
XCELL9_9   BL9   BLB9   SWL9_1   VDD VSS twr_bitcell
XCELL9_10  BL10  BLB10  SWL9_1   VDD VSS twr_bitcell
XCELL9_11  BL11  BLB11  SWL9_1   VDD VSS twr_bitcell
XCELL9_12  BL12  BLB12  SWL9_1   VDD VSS twr_bitcell
XCELL9_13  BL13  BLB13  SWL9_1   VDD VSS twr_bitcell
XCELL9_14  BL14  BLB14  SWL9_1   VDD VSS twr_bitcell
XCELL9_15  BL15  BLB15  SWL9_1   VDD VSS twr_bitcell

XCELL10_0   BL0   BLB0   SWL10_0   VDD VSS twr_bitcell
XCELL10_1   BL1   BLB1   SWL10_0   VDD VSS twr_bitcell
XCELL10_2   BL2   BLB2   SWL10_0   VDD VSS twr_bitcell
XCELL10_3   BL3   BLB3   SWL10_0   VDD VSS twr_bitcell
XCELL10_4   BL4   BLB4   SWL10_0   VDD VSS twr_bitcell
XCELL10_5   BL5   BLB5   SWL10_0   VDD VSS twr_bitcell
XCELL10_6   BL6   BLB6   SWL10_0   VDD VSS twr_bitcell
XCELL10_7   BL7   BLB7   SWL10_0   VDD VSS twr_bitcell
XCELL10_8   BL8   BLB8   SWL10_1   VDD VSS twr_bitcell
XCELL10_9   BL9   BLB9   SWL10_1   VDD VSS twr_bitcell
XCELL10_10  BL10  BLB10  SWL10_1   VDD VSS twr_bitcell
XCELL10_11  BL11  BLB11  SWL10_1   VDD VSS twr_bitcell
XCELL10_12  BL12  BLB12  SWL10_1   VDD VSS twr_bitcell
XCELL10_13  BL13  BLB13  SWL10_1   VDD VSS twr_bitcell
XCELL10_14  BL14  BLB14  SWL10_1   VDD VSS twr_bitcell
XCELL10_15  BL15  BLB15  SWL10_1   VDD VSS twr_bitcell

XCELL11_0   BL0   BLB0   SWL11_0   VDD VSS twr_bitcell
XCELL11_1   BL1   BLB1   SWL11_0   VDD VSS twr_bitcell
XCELL11_2   BL2   BLB2   SWL11_0   VDD VSS twr_bitcell
XCELL11_3   BL3   BLB3   SWL11_0   VDD VSS twr_bitcell
XCELL11_4   BL4   BLB4   SWL11_0   VDD VSS twr_bitcell
XCELL11_5   BL5   BLB5   SWL11_0   VDD VSS twr_bitcell
XCELL11_6   BL6   BLB6   SWL11_0   VDD VSS twr_bitcell
XCELL11_7   BL7   BLB7   SWL11_0   VDD VSS twr_bitcell
XCELL11_8   BL8   BLB8   SWL11_1   VDD VSS twr_bitcell
XCELL11_9   BL9   BLB9   SWL11_1   VDD VSS twr_bitcell
XCELL11_10  BL10  BLB10  SWL11_1   VDD VSS twr_bitcell
XCELL11_11  BL11  BLB11  SWL11_1   VDD VSS twr_bitcell
XCELL11_12  BL12  BLB12  SWL11_1   VDD VSS twr_bitcell
XCELL11_13  BL13  BLB13  SWL11_1   VDD VSS twr_bitcell
XCELL11_14  BL14  BLB14  SWL11_1   VDD VSS twr_bitcell
XCELL11_15  BL15  BLB15  SWL11_1   VDD VSS twr_bitcell

XCELL12_0   BL0   BLB0   SWL12_0   VDD VSS twr_bitcell
XCELL12_1   BL1   BLB1   SWL12_0   VDD VSS twr_bitcell
XCELL12_2   BL2   BLB2   SWL12_0   VDD VSS twr_bitcell
XCELL12_3   BL3   BLB3   SWL12_0   VDD VSS twr_bitcell
XCELL12_4   BL4   BLB4   SWL12_0   VDD VSS twr_bitcell
XCELL12_5   BL5   BLB5   SWL12_0   VDD VSS twr_bitcell
XCELL12_6   BL6   BLB6   SWL12_0   VDD VSS twr_bitcell
XCELL12_7   BL7   BLB7   SWL12_0   VDD VSS twr_bitcell
XCELL12_8   BL8   BLB8   SWL12_1   VDD VSS twr_bitcell
XCELL12_9   BL9   BLB9   SWL12_1   VDD VSS twr_bitcell
XCELL12_10  BL10  BLB10  SWL12_1   VDD VSS twr_bitcell
XCELL12_11  BL11  BLB11  SWL12_1   VDD VSS twr_bitcell
XCELL12_12  BL12  BLB12  SWL12_1   VDD VSS twr_bitcell
XCELL12_13  BL13  BLB13  SWL12_1   VDD VSS twr_bitcell
XCELL12_14  BL14  BLB14  SWL12_1   VDD VSS twr_bitcell
XCELL12_15  BL15  BLB15  SWL12_1   VDD VSS twr_bitcell

XCELL13_0   BL0   BLB0   SWL13_0   VDD VSS twr_bitcell
XCELL13_1   BL1   BLB1   SWL13_0   VDD VSS twr_bitcell
XCELL13_2   BL2   BLB2   SWL13_0   VDD VSS twr_bitcell
XCELL13_3   BL3   BLB3   SWL13_0   VDD VSS twr_bitcell
XCELL13_4   BL4   BLB4   SWL13_0   VDD VSS twr_bitcell
XCELL13_5   BL5   BLB5   SWL13_0   VDD VSS twr_bitcell
XCELL13_6   BL6   BLB6   SWL13_0   VDD VSS twr_bitcell
XCELL13_7   BL7   BLB7   SWL13_0   VDD VSS twr_bitcell
XCELL13_8   BL8   BLB8   SWL13_1   VDD VSS twr_bitcell
XCELL13_9   BL9   BLB9   SWL13_1   VDD VSS twr_bitcell
XCELL13_10  BL10  BLB10  SWL13_1   VDD VSS twr_bitcell
XCELL13_11  BL11  BLB11  SWL13_1   VDD VSS twr_bitcell
XCELL13_12  BL12  BLB12  SWL13_1   VDD VSS twr_bitcell
XCELL13_13  BL13  BLB13  SWL13_1   VDD VSS twr_bitcell
XCELL13_14  BL14  BLB14  SWL13_1   VDD VSS twr_bitcell
XCELL13_15  BL15  BLB15  SWL13_1   VDD VSS twr_bitcell

XCELL14_0   BL0   BLB0   SWL14_0   VDD VSS twr_bitcell
XCELL14_1   BL1   BLB1   SWL14_0   VDD VSS twr_bitcell
XCELL14_2   BL2   BLB2   SWL14_0   VDD VSS twr_bitcell
XCELL14_3   BL3   BLB3   SWL14_0   VDD VSS twr_bitcell
XCELL14_4   BL4   BLB4   SWL14_0   VDD VSS twr_bitcell
XCELL14_5   BL5   BLB5   SWL14_0   VDD VSS twr_bitcell
XCELL14_6   BL6   BLB6   SWL14_0   VDD VSS twr_bitcell
XCELL14_7   BL7   BLB7   SWL14_0   VDD VSS twr_bitcell
XCELL14_8   BL8   BLB8   SWL14_1   VDD VSS twr_bitcell
XCELL14_9   BL9   BLB9   SWL14_1   VDD VSS twr_bitcell
XCELL14_10  BL10  BLB10  SWL14_1   VDD VSS twr_bitcell
XCELL14_11  BL11  BLB11  SWL14_1   VDD VSS twr_bitcell
XCELL14_12  BL12  BLB12  SWL14_1   VDD VSS twr_bitcell
XCELL14_13  BL13  BLB13  SWL14_1   VDD VSS twr_bitcell
XCELL14_14  BL14  BLB14  SWL14_1   VDD VSS twr_bitcell
XCELL14_15  BL15  BLB15  SWL14_1   VDD VSS twr_bitcell

XCELL15_0   BL0   BLB0   SWL15_0   VDD VSS twr_bitcell
XCELL15_1   BL1   BLB1   SWL15_0   VDD VSS twr_bitcell
XCELL15_2   BL2   BLB2   SWL15_0   VDD VSS twr_bitcell
XCELL15_3   BL3   BLB3   SWL15_0   VDD VSS twr_bitcell
XCELL15_4   BL4   BLB4   SWL15_0   VDD VSS twr_bitcell
XCELL15_5   BL5   BLB5   SWL15_0   VDD VSS twr_bitcell
XCELL15_6   BL6   BLB6   SWL15_0   VDD VSS twr_bitcell
XCELL15_7   BL7   BLB7   SWL15_0   VDD VSS twr_bitcell
XCELL15_8   BL8   BLB8   SWL15_1   VDD VSS twr_bitcell
XCELL15_9   BL9   BLB9   SWL15_1   VDD VSS twr_bitcell
XCELL15_10  BL10  BLB10  SWL15_1   VDD VSS twr_bitcell
XCELL15_11  BL11  BLB11  SWL15_1   VDD VSS twr_bitcell
XCELL15_12  BL12  BLB12  SWL15_1   VDD VSS twr_bitcell
XCELL15_13  BL13  BLB13  SWL15_1   VDD VSS twr_bitcell
XCELL15_14  BL14  BLB14  SWL15_1   VDD VSS twr_bitcell
XCELL15_15  BL15  BLB15  SWL15_1   VDD VSS twr_bitcell

*----------------------------------------------------------------------
* Wire loads
*----------------------------------------------------------------------
CBL0         BL0        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB0        BLB0       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL1         BL1        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB1        BLB1       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL2         BL2        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB2        BLB2       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL3         BL3        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB3        BLB3       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL4         BL4        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB4        BLB4       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL5         BL5        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB5        BLB5       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL6         BL6        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB6        BLB6       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL7         BL7        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB7        BLB7       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL8         BL8        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB8        BLB8       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL9         BL9        VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB9        BLB9       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL10        BL10       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB10       BLB10      VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL11        BL11       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB11       BLB11      VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL12        BL12       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB12       BLB12      VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL13        BL13       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB13       BLB13      VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL14        BL14       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB14       BLB14      VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBL15        BL15       VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CBLB15       BLB15      VSS  7.16f ; estimate: 36 um Metal2 at 0.20 fF/um
CSWL0_0      SWL0_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL0_1      SWL0_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL1_0      SWL1_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL1_1      SWL1_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL2_0      SWL2_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL2_1      SWL2_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL3_0      SWL3_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL3_1      SWL3_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL4_0      SWL4_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL4_1      SWL4_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL5_0      SWL5_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL5_1      SWL5_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL6_0      SWL6_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL6_1      SWL6_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL7_0      SWL7_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL7_1      SWL7_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL8_0      SWL8_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL8_1      SWL8_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL9_0      SWL9_0     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL9_1      SWL9_1     VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL10_0     SWL10_0    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL10_1     SWL10_1    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL11_0     SWL11_0    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL11_1     SWL11_1    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL12_0     SWL12_0    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL12_1     SWL12_1    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL13_0     SWL13_0    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL13_1     SWL13_1    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL14_0     SWL14_0    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL14_1     SWL14_1    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL15_0     SWL15_0    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CSWL15_1     SWL15_1    VSS  4.48f ; estimate: 22 um poly and Metal1 at 0.20 fF/um
CMWL0        MWL_B0     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL1        MWL_B1     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL2        MWL_B2     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL3        MWL_B3     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL4        MWL_B4     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL5        MWL_B5     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL6        MWL_B6     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL7        MWL_B7     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL8        MWL_B8     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL9        MWL_B9     VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL10       MWL_B10    VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL11       MWL_B11    VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL12       MWL_B12    VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL13       MWL_B13    VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL14       MWL_B14    VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CMWL15       MWL_B15    VSS  7.62f ; estimate: 51 um Metal3 at 0.15 fF/um
CSEC0        SEC_B0     VSS  6.76f ; estimate: 34 um Metal2 at 0.20 fF/um
CPRE0        PRE_B0     VSS  5.48f ; estimate: 27 um Metal1 at 0.20 fF/um
CSEC1        SEC_B1     VSS  6.76f ; estimate: 34 um Metal2 at 0.20 fF/um
CPRE1        PRE_B1     VSS  5.48f ; estimate: 27 um Metal1 at 0.20 fF/um

.ends twr_core
