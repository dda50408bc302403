*----------------------------------------------------------------------
* twr_section_gate.sp  Section word-line NOR driver with clamp
*----------------------------------------------------------------------
.subckt twr_section_gate MWL_B SEC_B CLAMP SWL VDDP VSS

* pull-up stack
XPM  MID MWL_B VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ; series pair drives 16 access gates plus wire
XPS  SWL SEC_B MID  VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ; late input SEC_B sits next to the output

* pull-down
XNM  SWL MWL_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ; either one alone discharges the word line in time
XNS  SWL SEC_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ; either one alone discharges the word line in time

* power-down clamp
XNC  SWL CLAMP VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ; only holds, never switches a live word line

.ends twr_section_gate
