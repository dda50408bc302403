*----------------------------------------------------------------------
* twr_timing.sp  EQ and ACT pulse generator with replica delay
*----------------------------------------------------------------------

.subckt twr_timing ATD WED HOLD WLOFF PREOFF EQ EQ_D ACT WLEN SAE LE VDDP VSS

*----------------------------------------------------------------------
* EQ set and release
*----------------------------------------------------------------------
XMPS1 PS1   HOLD VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two
XMPS2 SET_B ATD  PS1  VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two
XMNS1 SET_B ATD  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; sets the EQ latch at once
XMNS2 SET_B HOLD VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
XMPG1 ATD_B ATD  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; release and LE gates
XMNG1 ATD_B ATD  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above

* HOLD is stretched so that EQ survives the gap between HOLD falling
* and the ATD pulse that the same edge starts in the detector.
XMPT1 ST1       HOLD VDDP VDDP sg13_lv_pmos w=0.15u l=0.60u ng=1 ; weak, slow release
XMNT1 ST1       HOLD VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; fast set
XMPT2 ST2       ST1  VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 ; fast set
XMNT2 ST2       ST1  VSS  VSS  sg13_lv_nmos w=0.15u l=0.60u ng=1 ; weak, slow release
XMPT3 HOLD_DONE ST2  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharpens the release
XMNT3 HOLD_DONE ST2  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Decode time
*----------------------------------------------------------------------
* OPEN copies the address latch enable. OPEN_D is OPEN and OPEN
* delayed by four inverters, so it rises about when the new MWL_B has
* settled and falls at once. SEC_B follows EQ by five gates, which is the
* margin of the decode. OPEN_D also waits for both precharges to have
* started (PREOFF low).
XMPO1  OPEN_B  EQ      VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; delay line and OPEN_D gate
XMPO2  OPEN_B  WLOFF   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNO1  OPEN_B  EQ      NO1  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMNO2  NO1     WLOFF   VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPO3  OPEN_L1 OPEN_B  VDDP VDDP sg13_lv_pmos w=0.30u l=0.20u ng=1 ; long channel for delay
XMNO3  OPEN_L1 OPEN_B  VSS  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 ; as above
XMPO4  OPEN_L2 OPEN_L1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.20u ng=1 ; as above
XMNO4  OPEN_L2 OPEN_L1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 ; as above
XMPO5  OPEN_L3 OPEN_L2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.20u ng=1 ; as above
XMNO5  OPEN_L3 OPEN_L2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 ; as above
XMPO6  OPEN_L4 OPEN_L3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.20u ng=1 ; as above
XMNO6  OPEN_L4 OPEN_L3 VSS  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 ; as above
XMPO9A PO9A    OPEN_B  VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; stack of three, wide for a fast release
XMPO9B PO9B    PREOFF  PO9A VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; stack of three, wide for a fast release
XMPO9C OPEN_D  OPEN_L4 PO9B VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; stack of three, wide for a fast release
XMNO9A OPEN_D  OPEN_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; fast fall with OPEN
XMNO9B OPEN_D  OPEN_L4 VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; drives one release input
XMNO9C OPEN_D  PREOFF  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* EQ latch and driver
*----------------------------------------------------------------------
* EQ_I is set through SET_B and released by the stack below, which acts
* on EQ_I directly so that the address latches close within three gate
* delays of the release. The keeper is weak, and set and release never
* overlap because ATD and HOLD each turn one device of the stack off.
XMPL1 EQ_I SET_B     VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; set, overpowers the keeper and the stack
XMNL1 EQ_I HOLD_DONE NL1  VSS  sg13_lv_nmos w=4.50u l=0.13u ng=3 ; release stack of three, wide for a fast restart
XMNL2 NL1  ATD_B     NL2  VSS  sg13_lv_nmos w=4.50u l=0.13u ng=3 ; as above
XMNL3 NL2  OPEN_D    VSS  VSS  sg13_lv_nmos w=4.50u l=0.13u ng=3 ; as above, last to switch
XMPK1 KEEP EQ_I      VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; keeper, feedback only
XMNK1 KEEP EQ_I      VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as above
XMPK2 EQ_I KEEP      VDDP VDDP sg13_lv_pmos w=0.15u l=0.30u ng=1 ; weak feedback
XMNK2 EQ_I KEEP      VSS  VSS  sg13_lv_nmos w=0.15u l=0.30u ng=1 ; weak feedback

XMPE1 EQ_D EQ_I VDDP VDDP sg13_lv_pmos w=8.00u  l=0.13u ng=4 ; EQ driver and the two SEC_B NAND3 inputs
XMNE1 EQ_D EQ_I VSS  VSS  sg13_lv_nmos w=5.00u  l=0.13u ng=2 ; as above, raises SEC_B
XMPE2 EQ   EQ_D VDDP VDDP sg13_lv_pmos w=14.00u l=0.13u ng=7 ; 24 sense-amplifier gates, latch enable and wire
XMNE2 EQ   EQ_D VSS  VSS  sg13_lv_nmos w=8.00u  l=0.13u ng=4 ; as above
XMPE3 EQ_B EQ_I VDDP VDDP sg13_lv_pmos w=3.00u  l=0.13u ng=2 ; chain resets and output gates
XMNE3 EQ_B EQ_I VSS  VSS  sg13_lv_nmos w=1.50u  l=0.13u ng=1 ; as above
CEQ EQ VSS 10f ; estimate: 50 um Metal2 across the sense amplifiers
CEQD EQ_D VSS 3f ; estimate: 15 um Metal2 to the section select

*----------------------------------------------------------------------
* Replica read path
*----------------------------------------------------------------------
* The chain starts when EQ falls and every stage is forced back in one
* gate delay while EQ is high, so a new ATD restarts ACT at once. The
* first stage discharges a replica bit line through a cell-like stack,
* so the cell current part of the read path is tracked.
XMPB1  RBL EQ_B VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; replica precharge, fast reset
XMNB1  RBL EQ_B NB1  VSS  sg13_lv_nmos w=0.20u l=0.15u ng=1 ; same size as the cell access device
XMNB2  NB1 VDDP VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 ; same size as the cell pull-down device
XMNJ   RBL VSS  VSS  VSS  sg13_lv_nmos w=3.20u l=0.15u ng=16 ; 16 off access devices in one, bit-line junction
CRBL RBL VSS 7f ; estimate: 36 um Metal2 bit line

XMPC1A PC1 EQ  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; stack of two
XMPC1B C1  RBL PC1  VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; senses the replica bit line
XMNC1A C1  RBL VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNC1B C1  EQ  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; reset

* Weak stages alternate with sharp ones, so every weak device sees a
* full-rail input and its delay does not stretch along the chain. The
* first three delay through NMOS and the last three through PMOS.
XMPC2A  C2   C1   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; not on the timed edge
XMPC2B  C2   EQ_B VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; reset
XMNC2A  C2   C1   NC2  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 ; weak, sets the stage delay
XMNC2B  NC2  EQ_B VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; stack of two
XMKC2   VSS  C2   VSS  VSS  sg13_lv_nmos w=1.60u l=1.60u ng=1 ; gate capacitor, sets the stage delay
XMPC3A  PC3  EQ   VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; stack of two
XMPC3B  C3   C2   PC3  VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; sharp stage
XMNC3A  C3   C2   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNC3B  C3   EQ   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; reset
XMPC4A  C4   C3   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; not on the timed edge
XMPC4B  C4   EQ_B VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; reset
XMNC4A  C4   C3   NC4  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 ; weak, sets the stage delay
XMNC4B  NC4  EQ_B VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; stack of two
XMKC4   VSS  C4   VSS  VSS  sg13_lv_nmos w=1.60u l=1.60u ng=1 ; gate capacitor, sets the stage delay
XMPC5A  PC5  EQ   VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; stack of two
XMPC5B  C5   C4   PC5  VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; sharp stage
XMNC5A  C5   C4   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNC5B  C5   EQ   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; reset
XMPC6A  C6   C5   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; not on the timed edge
XMPC6B  C6   EQ_B VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; reset
XMNC6A  C6   C5   NC6  VSS  sg13_lv_nmos w=0.15u l=0.20u ng=1 ; weak, sets the stage delay
XMNC6B  NC6  EQ_B VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; stack of two
XMKC6   VSS  C6   VSS  VSS  sg13_lv_nmos w=1.60u l=1.60u ng=1 ; gate capacitor, sets the stage delay
XMPC7A  PC7  EQ   VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; stack of two
XMPC7B  C7   C6   PC7  VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; sharp stage
XMNC7A  C7   C6   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNC7B  C7   EQ   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; reset
XMPC8A  C8   C7   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharp stage
XMPC8B  C8   EQ_B VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
XMNC8A  C8   C7   NC8  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC8B  NC8  EQ_B VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPC9A  PC9  EQ   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; stack of two
XMPC9B  C9   C8   PC9  VDDP sg13_lv_pmos w=0.30u l=0.20u ng=1 ; weak, sets the stage delay
XMNC9A  C9   C8   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; not on the timed edge
XMNC9B  C9   EQ   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; reset
XMKC9   VDDP C9   VDDP VDDP sg13_lv_pmos w=1.60u l=1.60u ng=1 ; gate capacitor, sets the stage delay
XMPC10A C10  C9   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharp stage
XMPC10B C10  EQ_B VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
XMNC10A C10  C9   NC10 VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC10B NC10 EQ_B VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPC11A PC11 EQ   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; stack of two
XMPC11B C11  C10  PC11 VDDP sg13_lv_pmos w=0.30u l=0.20u ng=1 ; weak, sets the stage delay
XMNC11A C11  C10  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; not on the timed edge
XMNC11B C11  EQ   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; reset
XMKC11  VDDP C11  VDDP VDDP sg13_lv_pmos w=1.60u l=1.60u ng=1 ; gate capacitor, sets the stage delay
XMPC12A C12  C11  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharp stage
XMPC12B C12  EQ_B VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
XMNC12A C12  C11  NC12 VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC12B NC12 EQ_B VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPC13A PC13 EQ   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; stack of two
XMPC13B C13  C12  PC13 VDDP sg13_lv_pmos w=0.30u l=0.20u ng=1 ; weak, sets the stage delay
XMNC13A C13  C12  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; not on the timed edge
XMNC13B C13  EQ   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; reset
XMKC13  VDDP C13  VDDP VDDP sg13_lv_pmos w=1.60u l=1.60u ng=1 ; gate capacitor, sets the stage delay
XMPC14A C14  C13  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; sharp stage
XMPC14B C14  EQ_B VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; reset
XMNC14A C14  C13  NC14 VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMNC14B NC14 EQ_B VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; stack of two
XMPC15A PC15 EQ   VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; stack of two
XMPC15B DONE C14  PC15 VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; sharp stage
XMNC15A DONE C14  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMNC15B DONE EQ   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; reset

*----------------------------------------------------------------------
* ACT and ACTD
*----------------------------------------------------------------------
XMPA1 PA1   HOLD  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; stack of two
XMPA2 ACT_I DONE  PA1  VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; stack of two
XMNA1 ACT_I DONE  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; drives the LE gate and ACT buffer
XMNA2 ACT_I HOLD  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPA3 ACT_B ACT_I VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; drives the ACT buffer
XMNA3 ACT_B ACT_I VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPA4 ACT   ACT_B VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; observation load only
XMNA4 ACT   ACT_B VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

* ACTD falls four gate delays after ACT, so LE closes before SAE and WLEN end
XMPD1  DD1  DONE VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; falling-edge delay
XMND1  DD1  DONE VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPD2  DD2  DD1  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMND2  DD2  DD1  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPD3  DD3  DD2  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMND3  DD3  DD2  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPD4  DD4  DD3  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; as above
XMND4  DD4  DD3  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPD5A ACTD DONE VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; SAE and WLEN gates
XMPD5B ACTD DD4  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMND5A ACTD DONE ND5  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMND5B ND5  DD4  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two

*----------------------------------------------------------------------
* LE
*----------------------------------------------------------------------
* ATD enters LE directly, so a restart closes the data latch ahead of EQ.
XMPG2A LE_N ACT_I VDDP VDDP sg13_lv_pmos w=2.50u l=0.13u ng=1 ; drives the LE driver
XMPG2B LE_N EQ_B  VDDP VDDP sg13_lv_pmos w=2.50u l=0.13u ng=1 ; as above
XMPG2C LE_N ATD_B VDDP VDDP sg13_lv_pmos w=2.50u l=0.13u ng=1 ; as above
XMNG2A LE_N ACT_I NG2A VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; stack of three
XMNG2B NG2A EQ_B  NG2B VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; stack of three
XMNG2C NG2B ATD_B VSS  VSS  sg13_lv_nmos w=2.50u l=0.13u ng=1 ; stack of three
XMPG3  LE   LE_N  VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; 16 latch gates plus wire
XMNG3  LE   LE_N  VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above
CLE LE VSS 10f ; estimate: 50 um Metal2 across the data latches

*----------------------------------------------------------------------
* SAE
*----------------------------------------------------------------------
XMPH1A SAE_N ACTD  VDDP VDDP sg13_lv_pmos w=2.00u  l=0.13u ng=1 ; drives the SAE driver
XMPH1B SAE_N EQ_B  VDDP VDDP sg13_lv_pmos w=2.00u  l=0.13u ng=1 ; as above
XMNH1A SAE_N ACTD  NH1  VSS  sg13_lv_nmos w=3.00u  l=0.13u ng=1 ; stack of two
XMNH1B NH1   EQ_B  VSS  VSS  sg13_lv_nmos w=3.00u  l=0.13u ng=1 ; stack of two
XMPH2  SAE   SAE_N VDDP VDDP sg13_lv_pmos w=12.00u l=0.13u ng=6 ; 16 long tail gates plus wire
XMNH2  SAE   SAE_N VSS  VSS  sg13_lv_nmos w=6.00u  l=0.13u ng=3 ; as above
CSAE SAE VSS 10f ; estimate: 50 um Metal2 across the sense amplifiers

*----------------------------------------------------------------------
* WLEN
*----------------------------------------------------------------------
XMPW1A PW1    WED    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; stack of two
XMPW1B RUN_B  ACTD   PW1  VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; stack of two
XMNW1A RUN_B  ACTD   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; drives one inverter
XMNW1B RUN_B  WED    VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPW2  RUN    RUN_B  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one NAND3 input
XMNW2  RUN    RUN_B  VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above
XMPW3  HOLD_B HOLD   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; drives one NAND3 input
XMNW3  HOLD_B HOLD   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPW4A WLEN_N RUN    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives the WLEN driver
XMPW4B WLEN_N HOLD_B VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMPW4C WLEN_N EQ_B   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNW4A WLEN_N RUN    NW4A VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMNW4B NW4A   HOLD_B NW4B VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMNW4C NW4B   EQ_B   VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMPW5  WLEN   WLEN_N VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; two section-select NAND2 gates plus wire
XMNW5  WLEN   WLEN_N VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above
CWLEN WLEN VSS 3f ; estimate: 15 um Metal2 to the section select

.ends twr_timing
