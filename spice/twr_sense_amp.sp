*----------------------------------------------------------------------
* twr_sense_amp.sp  Two-stage current-mirror sense amplifier
*----------------------------------------------------------------------
.subckt twr_sense_amp SL SLB SAE EQ OUT VDDP VSS

*----------------------------------------------------------------------
* Sense-line precharge and equalizer
*----------------------------------------------------------------------
XNEQI EQ_B  EQ    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; local inverter for active-high EQ
XPEQI EQ_B  EQ    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; local inverter for active-high EQ
XPPS  SL    EQ_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; restores SL and helps the bit-line precharge
XPPSB SLB   EQ_B  VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; restores SLB and helps the bit-line precharge
XPEQ  SL    EQ_B  SLB  VDDP sg13_lv_pmos w=0.40u l=0.13u ng=1 ; equalizer

*----------------------------------------------------------------------
* First stage, two mirror amplifiers in opposite sense
*----------------------------------------------------------------------
* amplifier A, output OA falls when SL is above SLB
XNA1  OA    SL    TA   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; wide pair, low overdrive keeps it saturated at VDDP inputs
XNA2  MA    SLB   TA   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; wide pair, low overdrive keeps it saturated at VDDP inputs
XPA1  OA    MA    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; wide mirror keeps the load node high
XPA2  MA    MA    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; wide mirror keeps the load node high
XNAT  TA    SAE   VSS  VSS  sg13_lv_nmos w=0.30u l=0.70u ng=1 ; tail sets about 12 uA

* amplifier B, output OB rises when SL is above SLB
XNB1  MB    SL    TB   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; wide pair, low overdrive keeps it saturated at VDDP inputs
XNB2  OB    SLB   TB   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1 ; wide pair, low overdrive keeps it saturated at VDDP inputs
XPB1  MB    MB    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; wide mirror keeps the load node high
XPB2  OB    MB    VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ; wide mirror keeps the load node high
XNBT  TB    SAE   VSS  VSS  sg13_lv_nmos w=0.30u l=0.70u ng=1 ; tail sets about 12 uA

*----------------------------------------------------------------------
* Second stage, O2 falls when OB is above OA
*----------------------------------------------------------------------
XNC1  MC    OA    TC   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; pair matched to the first-stage swing
XNC2  O2    OB    TC   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; pair matched to the first-stage swing
XPC1  MC    MC    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; mirror load
XPC2  O2    MC    VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; mirror load
XNCT  TC    SAE   VSS  VSS  sg13_lv_nmos w=0.30u l=0.70u ng=1 ; tail sets about 12 uA

* O2 is pulled to VDDP while SAE is low, so OUT rests at 0 and never floats.
XPRST O2    SAE   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; reset only, small to load O2 lightly

*----------------------------------------------------------------------
* Output inverter
*----------------------------------------------------------------------
XNO   OUT   O2    VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 ; drives the data latch input
XPO   OUT   O2    VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ; drives the data latch input

.ends twr_sense_amp
