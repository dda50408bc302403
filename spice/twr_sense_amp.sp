*----------------------------------------------------------------------
* twr_sense_amp.sp  Two-stage current-mirror sense amplifier
*----------------------------------------------------------------------
.subckt twr_sense_amp SL SLB SAE EQ RSEL_B0 RSEL_B1 HOLD OUT VDDP VSS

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
* The inputs rest at VDDP, which leaves little room between the mirror
* node and the common source. A narrow pair under wide mirror devices
* keeps the pair saturated at ss, 1.08 V, -40 C (stage gain about 3.9
* there, against 0.7 with a wide pair).

* amplifier A, OA falls when SL is above SLB
XNA1  OA    SL    TA   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; narrow for overdrive, keeps 0.17 V across it at ss
XNA2  MA    SLB   TA   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; narrow for overdrive, keeps 0.17 V across it at ss
XPA1  OA    MA    VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; wide so its gate sits close to VDDP
XPA2  MA    MA    VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; wide so its gate sits close to VDDP
XNAT  TA    SAE   VSS  VSS  sg13_lv_nmos w=0.30u l=1.40u ng=1 ; long tail, 24 uA at tt, starves once B wins

* amplifier B, OB rises when SL is above SLB
XNB1  MB    SL    TB   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; narrow for overdrive, keeps 0.17 V across it at ss
XNB2  OB    SLB   TB   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; narrow for overdrive, keeps 0.17 V across it at ss
XPB1  MB    MB    VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; wide so its gate sits close to VDDP
XPB2  OB    MB    VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ; wide so its gate sits close to VDDP
XNBT  TB    SAE   VSS  VSS  sg13_lv_nmos w=0.30u l=1.40u ng=1 ; long tail, 24 uA at tt, starves once A wins

* reset while SAE is low
* With the tails off, OA and OB kept the last read's state, so a read of
* the other data started with stage 2 driven the wrong way (O2 within
* 0.1 V of its detector) and resolved late. Both outputs now start from
* VDDP, alike.
XPRA  OA    SAE   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; reset only, small to load OA lightly
XPRB  OB    SAE   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; reset only, small to load OB lightly

* equalize OA and OB while neither section is selected
* SAE rises about 0.3 ns before the multiplexer opens, and at ss, -40 C
* the first stage, starting from VDDP, settles in about that time. Left
* free, it passed its own offset and settling to the fast second stage,
* which then drove one output under its detector before the split
* arrived. Held together until the multiplexer opens, OA and OB reach the
* second stage equal, so it starts balanced.
XNQ0  EQN   RSEL_B0 NQ   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; NAND2, drives one gate
XNQ1  NQ    RSEL_B1 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; NAND2, drives one gate
XPQ0  EQN   RSEL_B0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; NAND2, drives one gate
XPQ1  EQN   RSEL_B1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; NAND2, drives one gate
XPEO  OA    EQN   OB   VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; low resistance against the 12 uA of each half

*----------------------------------------------------------------------
* Second stage, two mirror amplifiers in opposite sense
*----------------------------------------------------------------------
* amplifier C, O2 falls when SL is above SLB
XNC1  MC    OA    TC   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; small, light load on OA and OB
XNC2  O2    OB    TC   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; small, light load on OA and OB
XPC1  MC    MC    VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; wide, lifts the balanced level above the detectors
XPC2  O2    MC    VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; wide, lifts the balanced level above the detectors
XNCT  TC    SAE   VSS  VSS  sg13_lv_nmos w=0.90u l=1.00u ng=1 ; slews O2 past the detector fast, balanced level stays above it

* amplifier D, O2B falls when SLB is above SL
XND1  MD    OB    TD   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; small, light load on OA and OB
XND2  O2B   OA    TD   VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; small, light load on OA and OB
XPD1  MD    MD    VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; wide, lifts the balanced level above the detectors
XPD2  O2B   MD    VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ; wide, lifts the balanced level above the detectors
XNDT  TD    SAE   VSS  VSS  sg13_lv_nmos w=0.90u l=1.00u ng=1 ; slews O2B past the detector fast, balanced level stays above it

* reset while SAE is low
XPRC  O2    SAE   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; reset only, small to load O2 lightly
XPRD  O2B   SAE   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ; reset only, small to load O2B lightly

*----------------------------------------------------------------------
* Output latch
*----------------------------------------------------------------------
* OUT holds the last read value while SAE is low, and it moves only when
* O2 or O2B falls below the detector threshold (about 0.5 V), under the
* 0.61 to 0.87 V that both sit at with equal inputs. A read that repeats
* the data then gives no pulse on OUT, and OUT never floats.

* low-threshold detectors
XPSD  SET   O2    VDDP VDDP sg13_lv_pmos w=0.60u l=0.20u ng=1 ; weak against the pull-down for a low threshold
XNSD  SET   O2    VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; strong, holds SET low at the balanced level
XPRS  RESET O2B   VDDP VDDP sg13_lv_pmos w=0.60u l=0.20u ng=1 ; weak against the pull-down for a low threshold
XNRS  RESET O2B   VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1 ; strong, holds RESET low at the balanced level

* NOR set-reset latch, OUT_B = NOR(SET, OUT), OUT = NOR(RESET, OUT_B).
* OUT drives the data latch over a long line (about 7 fF drawn), so its
* NOR is the wider one.
XNL1  OUT_B SET   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; plain NOR2
XNL2  OUT_B OUT   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 ; plain NOR2
XPL1  NB    OUT   VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; plain NOR2
XPL2  OUT_B SET   NB   VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ; plain NOR2
XNL3  OUT   RESET VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; NOR2 that also drives the data latch
XNL4  OUT   OUT_B VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 ; NOR2 that also drives the data latch
XPL3  NO    OUT_B VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; NOR2 that also drives the data latch
XPL4  OUT   RESET NO   VDDP sg13_lv_pmos w=1.20u l=0.13u ng=1 ; NOR2 that also drives the data latch

* clear under HOLD
* The latch powers up in either state, and the first read after wake-up
* would pass that state to Q until the amplifier resolves. HOLD pulls OUT
* low, and the latch then rests cleared, so the first read moves Q only
* from 0 to the read word.
XNCL  OUT   HOLD  VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u ng=1 ; beats the series pull-up for the few ps until OUT_B turns it off

.ends twr_sense_amp
