towerwordram model bench, control blocks and the read path of bit 0
*----------------------------------------------------------------------
* read_path.sp  Access terms, restart, write and energy for the model
*----------------------------------------------------------------------

* model_setup.inc holds the models, the cells and the core's leaf
* schematics, model_loads.inc the wiring of the drawn core (bl_wire and
* swl_wire) as the driver reads it from the extracted netlist.
.include model_setup.inc
.include model_loads.inc

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
* The run starts from zero (uic) and VDDP comes up through the header
* under HOLD, as after a wake-up, because the operating point does not
* converge at ss. VDDP comes from the header, so it droops under a read
* as in the macro. VHEADER is an ammeter on the header's supply, VBIT
* one on bit 0's share of VDDP (column, precharge, sense amplifier and
* data latch). VARR feeds the cells of bit 0 and VOUT its output driver,
* so each read's charge can be split by share.
VBENCH  vbench 0 {vdd}
VDD     vdd    0 {vdd}
VHEADER vdd    vdd_header 0
VBIT    VDDP   vbit 0
VARR    varr   0 {vdd}
VOUT    vout   0 {vdd}

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* HOLD falls at 1 ns, which reads word 10. Reads from idle move A from
* 10 to 5 at 15.5 ns and back to 10 at 27 ns, and 5 ns later, at the
* read cycle and with that read's bit lines discharged, A moves to 5
* again (same section, inverse data). WE rises at 43.5 ns and writes a 1
* into bit 0 of word 5. Every read from idle and the write start after
* the ACT before has ended and the precharge is back on at ss. The first
* read waits 3.5 ns more, so that the idle current before it has settled
* at ss.
.param hold_at    = 1n
.param read_at    = 15.5n
.param second_at  = 27n
.param restart_at = 32n
.param write_at   = 43.5n
.param edge       = 50p

VA0  a0_src    0 PWL(0 0 {read_at} 0 {read_at+edge} {vdd} {second_at} {vdd} {second_at+edge} 0
+ {restart_at} 0 {restart_at+edge} {vdd})
VA1  a1_src    0 PWL(0 {vdd} {read_at} {vdd} {read_at+edge} 0 {second_at} 0 {second_at+edge} {vdd}
+ {restart_at} {vdd} {restart_at+edge} 0)
VA2  a2_src    0 PWL(0 0 {read_at} 0 {read_at+edge} {vdd} {second_at} {vdd} {second_at+edge} 0
+ {restart_at} 0 {restart_at+edge} {vdd})
VA3  a3_src    0 PWL(0 {vdd} {read_at} {vdd} {read_at+edge} 0 {second_at} 0 {second_at+edge} {vdd}
+ {restart_at} {vdd} {restart_at+edge} 0)
VA4  a4_src    0 0
VWE  we_src    0 PWL(0 0 {write_at} 0 {write_at+edge} {vdd})
VD0  d0_src    0 {vdd}
VHLD hold_src  0 PWL(0 {vdd} {hold_at} {vdd} {hold_at+edge} 0)
VRDY ready_src 0 PWL(0 0 {hold_at} 0 {hold_at+edge} {vdd})
VLOW low_src   0 0

XBA0 A0    a0_src    vbench 0 sg13g2_buf_2
XBA1 A1    a1_src    vbench 0 sg13g2_buf_2
XBA2 A2    a2_src    vbench 0 sg13g2_buf_2
XBA3 A3    a3_src    vbench 0 sg13g2_buf_2
XBA4 A4    a4_src    vbench 0 sg13g2_buf_2
XBWE WE    we_src    vbench 0 sg13g2_buf_2
XBD0 D0    d0_src    vbench 0 sg13g2_buf_2
XBHD HOLD  hold_src  vbench 0 sg13g2_buf_2
XBRD READY ready_src vbench 0 sg13g2_buf_2
XBLO low   low_src   vbench 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Header and control blocks
*----------------------------------------------------------------------
XHEADER low VDDP vdd_header 0 twr_header
XLAT A0 A1 A2 A3 A4 EQ WLOFF AL0 AL1 AL2 AL3 AL4 ALB0 ALB1 ALB2 ALB3 ALB4
+ A_D0 A_D1 A_D2 A_D3 A_D4 VDDP 0 twr_address_latch
XDEC AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3
+ MWL_B0 MWL_B1 MWL_B2 MWL_B3 MWL_B4 MWL_B5 MWL_B6 MWL_B7
+ MWL_B8 MWL_B9 MWL_B10 MWL_B11 MWL_B12 MWL_B13 MWL_B14 MWL_B15
+ VDDP 0 twr_row_decoder
XSEL AL4 ALB4 WLEN WED EQ EQ_D SEC_B0 SEC_B1 PRE_B0 PRE_B1 RSEL_B0 RSEL_B1
+ WSEL0 WSEL1 WLOFF PREOFF VDDP 0 twr_section_select
XATD A0 A1 A2 A3 A4 A_D0 A_D1 A_D2 A_D3 A_D4 WE HOLD ATD WED VDDP 0 twr_atd
XTIM ATD WED HOLD WLOFF PREOFF EQ EQ_D ACT WLEN SAE LE VDDP 0 twr_timing

*----------------------------------------------------------------------
* Section word lines of rows 5 and 10 in section 0
*----------------------------------------------------------------------
* Each carries the access gates of the seven other cells of its word as
* one MOS gate load, and the drawn word line's wiring.
XGATE5  MWL_B5  SEC_B0 HOLD swl5  VDDP 0 twr_section_gate
XGATE10 MWL_B10 SEC_B0 HOLD swl10 VDDP 0 twr_section_gate
XNWL5   0 swl5  0 0 sg13_lv_nmos w=2.80u l=0.15u ng=1 ; access gates of the seven other cells of word 5
XNWL10  0 swl10 0 0 sg13_lv_nmos w=2.80u l=0.15u ng=1 ; access gates of the seven other cells of word 10
CSWL5   swl5  0 {swl_wire}
CSWL10  swl10 0 {swl_wire}

*----------------------------------------------------------------------
* Bit 0: column of section 0, read path and output
*----------------------------------------------------------------------
XCELL0  bl0 blb0 low   varr 0 twr_bitcell
XCELL1  bl0 blb0 low   varr 0 twr_bitcell
XCELL2  bl0 blb0 low   varr 0 twr_bitcell
XCELL3  bl0 blb0 low   varr 0 twr_bitcell
XCELL4  bl0 blb0 low   varr 0 twr_bitcell
XCELL5  bl0 blb0 swl5  varr 0 twr_bitcell
XCELL6  bl0 blb0 low   varr 0 twr_bitcell
XCELL7  bl0 blb0 low   varr 0 twr_bitcell
XCELL8  bl0 blb0 low   varr 0 twr_bitcell
XCELL9  bl0 blb0 low   varr 0 twr_bitcell
XCELL10 bl0 blb0 swl10 varr 0 twr_bitcell
XCELL11 bl0 blb0 low   varr 0 twr_bitcell
XCELL12 bl0 blb0 low   varr 0 twr_bitcell
XCELL13 bl0 blb0 low   varr 0 twr_bitcell
XCELL14 bl0 blb0 low   varr 0 twr_bitcell
XCELL15 bl0 blb0 low   varr 0 twr_bitcell
CBL0    bl0  0 {bl_wire}
CBLB0   blb0 0 {bl_wire}
XPRE0   bl0 blb0 PRE_B0 vbit twr_precharge

* section 1 stays precharged behind its multiplexer, which stays off
XPRE1   bl1 blb1 PRE_B1 vbit twr_precharge
CBL1    bl1  0 {bl_wire}
CBLB1   blb1 0 {bl_wire}

XPATH bl0 blb0 bl1 blb1 D0 WE RSEL_B0 RSEL_B1 WSEL0 WSEL1 SAE EQ HOLD LE READY q vout vbit 0 twr_read_path
XLOAD q_load q vbench 0 sg13g2_inv_1
CQ    q 0 20f ; estimate: output wire, as in the macro benches

* inverse checkerboard, as the macro benches start: word 10 holds a 1 in
* bit 0 and word 5 a 0
.ic v(xcell0.q)=0     v(xcell0.qb)={vdd}  v(xcell1.q)={vdd}  v(xcell1.qb)=0
.ic v(xcell2.q)=0     v(xcell2.qb)={vdd}  v(xcell3.q)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.q)=0     v(xcell4.qb)={vdd}  v(xcell5.q)=0      v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0     v(xcell6.qb)={vdd}  v(xcell7.q)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.q)=0     v(xcell8.qb)={vdd}  v(xcell9.q)={vdd}  v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0    v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0    v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0    v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

*----------------------------------------------------------------------
* Loads of the other seven bits and rows
*----------------------------------------------------------------------
* The macro benches' estimates, less the share of the bit and the two
* section gates that are simulated here.
CMWL0  MWL_B0  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL1  MWL_B1  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL2  MWL_B2  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL3  MWL_B3  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL4  MWL_B4  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL5  MWL_B5  0 9.3f  ; estimate: one section-gate input and 7.6 fF of MWL wire
CMWL6  MWL_B6  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL7  MWL_B7  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL8  MWL_B8  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL9  MWL_B9  0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL10 MWL_B10 0 9.3f  ; estimate: one section-gate input and 7.6 fF of MWL wire
CMWL11 MWL_B11 0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL12 MWL_B12 0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL13 MWL_B13 0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL14 MWL_B14 0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CMWL15 MWL_B15 0 11f   ; estimate: two section-gate inputs and 7.6 fF of MWL wire
CSEC0  SEC_B0  0 30f   ; estimate: 14 section-gate inputs and 6.8 fF of wire
CSEC1  SEC_B1  0 33f   ; estimate: 16 section-gate inputs and 6.8 fF of wire
CPRE0  PRE_B0  0 18.4f ; estimate: seven precharge units and 5.5 fF of wire
CPRE1  PRE_B1  0 18.4f ; estimate: seven precharge units and 5.5 fF of wire
CRSEL0 RSEL_B0 0 12.3f ; estimate: 14 read-mux PMOS gates
CRSEL1 RSEL_B1 0 12.3f ; estimate: 14 read-mux PMOS gates
CWSEL0 WSEL0   0 21f   ; estimate: 14 write pass NMOS gates
CWSEL1 WSEL1   0 21f   ; estimate: 14 write pass NMOS gates
CEQ    EQ      0 9.6f  ; estimate: seven sense-amplifier EQ inverters
CSAE   SAE     0 79f   ; estimate: 14 long sense-amplifier tail gates
CLE    LE      0 14f   ; estimate: seven data latches of three gates

*----------------------------------------------------------------------
* Run
*----------------------------------------------------------------------
* The stop time is off the 20 ps grid, because runs that ended on it
* stopped with a timestep error at their last point at ss and fs. With
* the header's low resistance on VDDP the default current tolerance of
* 1 pA took 23 Newton iterations a time point at tt instead of 5, so it
* is 100 pA here, well under the idle current that the run measures.
*
* The deck takes the Sparse solver in place of KLU. With the extracted
* read path, KLU took about 39 Newton iterations a time point from the
* first read on at tt (16,244 in the first 6 ns against 678 with Sparse),
* and the outcome moved with the order of the devices in the netlist.
.option sparse
.save v(A0) v(WE) v(HOLD) v(ATD) v(EQ) v(ACT) v(SAE) v(LE) v(SEC_B0) v(PRE_B0)
+ v(swl5) v(swl10) v(bl0) v(blb0) v(xpath.sense) v(q) v(xcell5.q)
+ i(VHEADER) i(VBIT) i(VARR) i(VOUT) v(VDDP)

.control
set wr_singlescale
set wr_vecnames
option abstol=1e-10
tran 50p 47.03n uic
let sa_out = v(xpath.sense)
wrdata read_path_waves.txt v(A0) v(WE) v(HOLD) v(ATD) v(EQ) v(ACT) v(SAE) v(LE) v(SEC_B0) v(PRE_B0) v(swl5) v(swl10) v(bl0) v(blb0) sa_out v(q) v(xcell5.q) i(VHEADER) i(VBIT) i(VARR) i(VOUT) v(VDDP)
rusage time totiter traniter accept rejected
.endc

.end
