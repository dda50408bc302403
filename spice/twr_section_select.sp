*----------------------------------------------------------------------
* twr_section_select.sp  Section enables, precharge, read and write select
*----------------------------------------------------------------------

.subckt twr_section_select AL4 ALB4 WLEN WED EQ EQ_D SEC_B0 SEC_B1 PRE_B0 PRE_B1
+ RSEL_B0 RSEL_B1 WSEL0 WSEL1 WLOFF PREOFF VDDP VSS

*----------------------------------------------------------------------
* Shared inputs
*----------------------------------------------------------------------
XMPQ EQ_B EQ VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; two NAND3 inputs
XMNQ EQ_B EQ VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Sections
*----------------------------------------------------------------------
* PRE_B and SEC_B form a handshake. PRE_B rises on the request alone,
* and SEC_B may fall only once PRE_B is high. PRE_B is held high by a
* replica section gate until the replica SWL has fallen, so precharge
* never meets a word line that is still on. EQ_D, the EQ latch output
* ahead of the EQ driver, raises SEC_B at once, without waiting for WLEN.

* section 0
XMPR0A REQ_B0 WLEN   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; PRE_B gate and REQ inverter
XMPR0B REQ_B0 ALB4   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; as above
XMNR0A REQ_B0 WLEN   NR0  VSS  sg13_lv_nmos w=3.00u l=0.13u ng=2 ; stack of two
XMNR0B NR0    ALB4   VSS  VSS  sg13_lv_nmos w=3.00u l=0.13u ng=2 ; stack of two
XMPQ0  REQ0   REQ_B0 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; SEC_B gate and RSEL_B driver
XMNQ0  REQ0   REQ_B0 VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above

* replica section gate
XMPG0A PG0   VSS    VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ; selected MWL_B input, same size as the section gate
XMPG0B SWLR0 SEC_B0 PG0  VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ; same size as the section gate
XMNG0A SWLR0 SEC_B0 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; pull-down that ends the SWL
XMNG0B SWLR0 VSS    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; off MWL_B input, junction only
XMNG0C SWLR0 VSS    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; off clamp, junction only
XMNGL0 VSS SWLR0 VSS VSS sg13_lv_nmos w=3.20u l=0.15u ng=16 ; 16 access gates of a section word line
CSWLR0 SWLR0 VSS 9f ; estimate: a copy of the section word line wire, 8.7 to 9.2 fF extracted
XMPH0 SWLR_B0 SWLR0 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; large PRE_B NAND2 input
XMNH0 SWLR_B0 SWLR0 VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above

* precharge control
XMPP0A PRE_B0 REQ_B0  VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3 ; 24 precharge PMOS gates plus wire
XMPP0B PRE_B0 SWLR_B0 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3 ; as above
XMNP0A PRE_B0 REQ_B0  NP0  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2 ; stack of two
XMNP0B NP0    SWLR_B0 VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2 ; stack of two

* section enable
XMPE0A SEC_B0  REQ0   VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; 16 NOR inputs plus wire, ends the SWLs
XMPE0B SEC_B0  PRE_B0 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; as above
XMPE0C SEC_B0  EQ_D   VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; as above, two gates after the EQ latch
XMNE0A SEC_B0  REQ0   NE0A VSS  sg13_lv_nmos w=7.50u l=0.13u ng=3 ; stack of three, starts the SWLs
XMNE0B NE0A    PRE_B0 NE0B VSS  sg13_lv_nmos w=7.50u l=0.13u ng=3 ; stack of three
XMNE0C NE0B    EQ_D   VSS  VSS  sg13_lv_nmos w=7.50u l=0.13u ng=3 ; stack of three, on well before REQ
XMPO0  SEC_ON0 SEC_B0 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; WSEL gate only
XMNO0  SEC_ON0 SEC_B0 VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

* read select
XMPU0 RSEL_B0 REQ0 VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; 16 mux PMOS gates plus wire
XMNU0 RSEL_B0 REQ0 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* write select
XMPW0A WSEL_N0 WED     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPW0B WSEL_N0 EQ_B    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMPW0C WSEL_N0 SEC_ON0 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNW0A WSEL_N0 WED     NW0A VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMNW0B NW0A    EQ_B    NW0B VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMNW0C NW0B    SEC_ON0 VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMPV0  WSEL0   WSEL_N0 VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; 16 write pass NMOS gates plus wire
XMNV0  WSEL0   WSEL_N0 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* section 1
XMPR1A REQ_B1 WLEN   VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; PRE_B gate and REQ inverter
XMPR1B REQ_B1 AL4    VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; as above
XMNR1A REQ_B1 WLEN   NR1  VSS  sg13_lv_nmos w=3.00u l=0.13u ng=2 ; stack of two
XMNR1B NR1    AL4    VSS  VSS  sg13_lv_nmos w=3.00u l=0.13u ng=2 ; stack of two
XMPQ1  REQ1   REQ_B1 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; SEC_B gate and RSEL_B driver
XMNQ1  REQ1   REQ_B1 VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above

* replica section gate
XMPG1A PG1   VSS    VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ; selected MWL_B input, same size as the section gate
XMPG1B SWLR1 SEC_B1 PG1  VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ; same size as the section gate
XMNG1A SWLR1 SEC_B1 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; pull-down that ends the SWL
XMNG1B SWLR1 VSS    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; off MWL_B input, junction only
XMNG1C SWLR1 VSS    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; off clamp, junction only
XMNGL1 VSS SWLR1 VSS VSS sg13_lv_nmos w=3.20u l=0.15u ng=16 ; 16 access gates of a section word line
CSWLR1 SWLR1 VSS 9f ; estimate: a copy of the section word line wire, 8.7 to 9.2 fF extracted
XMPH1 SWLR_B1 SWLR1 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; large PRE_B NAND2 input
XMNH1 SWLR_B1 SWLR1 VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; as above

* precharge control
XMPP1A PRE_B1 REQ_B1  VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3 ; 24 precharge PMOS gates plus wire
XMPP1B PRE_B1 SWLR_B1 VDDP VDDP sg13_lv_pmos w=6.00u l=0.13u ng=3 ; as above
XMNP1A PRE_B1 REQ_B1  NP1  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2 ; stack of two
XMNP1B NP1    SWLR_B1 VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2 ; stack of two

* section enable
XMPE1A SEC_B1  REQ1   VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; 16 NOR inputs plus wire, ends the SWLs
XMPE1B SEC_B1  PRE_B1 VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; as above
XMPE1C SEC_B1  EQ_D   VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=2 ; as above, two gates after the EQ latch
XMNE1A SEC_B1  REQ1   NE1A VSS  sg13_lv_nmos w=7.50u l=0.13u ng=3 ; stack of three, starts the SWLs
XMNE1B NE1A    PRE_B1 NE1B VSS  sg13_lv_nmos w=7.50u l=0.13u ng=3 ; stack of three
XMNE1C NE1B    EQ_D   VSS  VSS  sg13_lv_nmos w=7.50u l=0.13u ng=3 ; stack of three, on well before REQ
XMPO1  SEC_ON1 SEC_B1 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; WSEL gate only
XMNO1  SEC_ON1 SEC_B1 VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1 ; as above

* read select
XMPU1 RSEL_B1 REQ1 VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; 16 mux PMOS gates plus wire
XMNU1 RSEL_B1 REQ1 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

* write select
XMPW1A WSEL_N1 WED     VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPW1B WSEL_N1 EQ_B    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMPW1C WSEL_N1 SEC_ON1 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNW1A WSEL_N1 WED     NW1A VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMNW1B NW1A    EQ_B    NW1B VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMNW1C NW1B    SEC_ON1 VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u ng=1 ; stack of three
XMPV1  WSEL1   WSEL_N1 VDDP VDDP sg13_lv_pmos w=4.00u l=0.13u ng=2 ; 16 write pass NMOS gates plus wire
XMNV1  WSEL1   WSEL_N1 VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Word lines off and precharge on
*----------------------------------------------------------------------
* A section word line is the NOR of its MWL_B and SEC_B, so no row can
* rise while both SEC_B are high. WLOFF opens the address latches then,
* and the decode overlaps the precharge. PREOFF keeps EQ on until both
* precharges have started.
XMPL1 WLOFF_B SEC_B0  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; drives one inverter
XMPL2 WLOFF_B SEC_B1  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; as above
XMNL1 WLOFF_B SEC_B0  NL1  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMNL2 NL1     SEC_B1  VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; stack of two
XMPL3 WLOFF   WLOFF_B VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; latch enable and decode timer plus wire
XMNL3 WLOFF   WLOFF_B VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; as above

XMPC1 PC1     PRE_B1  VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two, on the restart path
XMPC2 PREON   PRE_B0  PC1  VDDP sg13_lv_pmos w=2.00u l=0.13u ng=1 ; stack of two, on the restart path
XMNC1 PREON   PRE_B0  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; drives one inverter
XMNC2 PREON   PRE_B1  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; as above
XMPC3 PREOFF  PREON   VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; one wide NOR3 input of the decode timer
XMNC3 PREOFF  PREON   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; as above

*----------------------------------------------------------------------
* Output wires
*----------------------------------------------------------------------
CRSEL0 RSEL_B0 VSS 8f ; estimate: 40 um Metal2 across the columns at 0.2 fF/um
CRSEL1 RSEL_B1 VSS 8f ; estimate: 40 um Metal2 across the columns at 0.2 fF/um
CWSEL0 WSEL0   VSS 8f ; estimate: 40 um Metal2 across the columns at 0.2 fF/um
CWSEL1 WSEL1   VSS 8f ; estimate: 40 um Metal2 across the columns at 0.2 fF/um
CWLOFF WLOFF   VSS 4f ; estimate: 20 um Metal2 to the latches and pulse generator

.ends twr_section_select
