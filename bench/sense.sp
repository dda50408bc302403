towerwordram sense bench, one bit's read path under mismatch
*----------------------------------------------------------------------
* sense.sp  Bit-line split, amplifier offset and latch hold
*----------------------------------------------------------------------

* Gear and KLU as in the macro benches
.option klu method=gear

* The core's leaf blocks are no cells of the macro's configuration, which
* simulates the drawn core, so the column takes their schematics.
.include ../spice/twr_bitcell.sp
.include ../spice/twr_precharge.sp
.include ../spice/twr_section_gate.sp

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
* The stimulus buffers and control drivers sit on VBENCH, so VARR and
* VPERI carry only the read path.
VBENCH vbench 0 {vdd}
VARR   varr   0 {vdd}
VPERI  vperi  0 {vdd}

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* Two reads of the far cell, with EQ falling at 1.0 ns and 6.2 ns. The
* edges after EQ follow the control blocks at ss, 1.08 V, -40 C, where
* SAE rises 0.16 ns after EQ falls, LE 0.17 ns, PRE_B 0.33 ns, RSEL_B
* 0.41 ns and SEC_B 0.43 ns, and the word line crosses half the supply
* 0.17 ns after SEC_B. The source edges are placed so that SAE and LE
* lead that crossing by 0.44 ns here too. LE closes 3 ns after EQ, well
* after the amplifier resolves.
.param t1   = 1.0n
.param t2   = 6.2n
.param edge = 40p
VEQ   equalize_src  0 DC {vdd} PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+4.4n} 0 {t1+4.4n+edge} {vdd}
+ {t2} {vdd} {t2+edge} 0 {t2+4.4n} 0 {t2+4.4n+edge} {vdd})
VSAE  sense_src     0 DC 0 PWL(0 0 {t1+0.16n} 0 {t1+0.16n+edge} {vdd} {t1+3.3n} {vdd} {t1+3.3n+edge} 0
+ {t2+0.16n} 0 {t2+0.16n+edge} {vdd} {t2+3.3n} {vdd} {t2+3.3n+edge} 0)
VLE   latch_src     0 DC 0 PWL(0 0 {t1+0.175n} 0 {t1+0.175n+edge} {vdd} {t1+3.0n} {vdd} {t1+3.0n+edge} 0
+ {t2+0.175n} 0 {t2+0.175n+edge} {vdd} {t2+3.0n} {vdd} {t2+3.0n+edge} 0)
VPRE  precharge_src 0 DC 0 PWL(0 0 {t1+0.385n} 0 {t1+0.385n+edge} {vdd} {t1+4.2n} {vdd} {t1+4.2n+edge} 0
+ {t2+0.385n} 0 {t2+0.385n+edge} {vdd} {t2+4.2n} {vdd} {t2+4.2n+edge} 0)
VRSEL select_src    0 DC {vdd} PWL(0 {vdd} {t1+0.465n} {vdd} {t1+0.465n+edge} 0 {t1+3.7n} 0 {t1+3.7n+edge} {vdd}
+ {t2+0.465n} {vdd} {t2+0.465n+edge} 0 {t2+3.7n} 0 {t2+3.7n+edge} {vdd})
VSEC  section_src   0 DC {vdd} PWL(0 {vdd} {t1+0.485n} {vdd} {t1+0.485n+edge} 0 {t1+3.7n} 0 {t1+3.7n+edge} {vdd}
+ {t2+0.485n} {vdd} {t2+0.485n+edge} 0 {t2+3.7n} 0 {t2+3.7n+edge} {vdd})
VHIGH high_src      0 {vdd}
VLOW  low_src       0 0

XBEQ   equalize_buf  equalize_src  vbench 0 sg13g2_buf_1
XBSAE  sense_buf     sense_src     vbench 0 sg13g2_buf_1
XBLE   latch_buf     latch_src     vbench 0 sg13g2_buf_1
XBPRE  precharge_buf precharge_src vbench 0 sg13g2_buf_1
XBRSEL select_buf    select_src    vbench 0 sg13g2_buf_1
XBSEC  section_buf   section_src   vbench 0 sg13g2_buf_1
XBHIGH high          high_src      vbench 0 sg13g2_buf_1
XBLOW  low           low_src       vbench 0 sg13g2_buf_1
XBMWL  mwl_b         low_src       vbench 0 sg13g2_buf_2

*----------------------------------------------------------------------
* Control drivers
*----------------------------------------------------------------------
* Each net is driven by two inverters, the last sized like its driver in
* the macro, and carries the gates of the seven other bits (or of the
* fifteen other rows) as MOS gate loads beside the macro's wire estimate.
* The nets are not named EQ, SAE and LE, which ngspice reads as operators.

* EQ
XPEQ1 equalize_b   equalize_buf  vbench vbench sg13_lv_pmos w=6.00u  l=0.13u ng=3
XNEQ1 equalize_b   equalize_buf  0      0      sg13_lv_nmos w=3.00u  l=0.13u ng=2
XPEQ2 equalize     equalize_b    vbench vbench sg13_lv_pmos w=14.00u l=0.13u ng=7
XNEQ2 equalize     equalize_b    0      0      sg13_lv_nmos w=8.00u  l=0.13u ng=4
XPEQL vperi        equalize      vperi  vperi  sg13_lv_pmos w=4.20u  l=0.13u ng=1 ; seven amplifiers' EQ inverters
XNEQL 0            equalize      0      0      sg13_lv_nmos w=2.10u  l=0.13u ng=1 ; as above
CEQ   equalize     0             10f                                            ; estimate: 50 um Metal2 across the sense amplifiers

* SAE
XPSA1 sense_b      sense_buf     vbench vbench sg13_lv_pmos w=2.00u  l=0.13u ng=1
XNSA1 sense_b      sense_buf     0      0      sg13_lv_nmos w=1.50u  l=0.13u ng=1
XPSA2 sense_enable sense_b       vbench vbench sg13_lv_pmos w=12.00u l=0.13u ng=6
XNSA2 sense_enable sense_b       0      0      sg13_lv_nmos w=6.00u  l=0.13u ng=3
XNSL1 0            sense_enable  0      0      sg13_lv_nmos w=4.20u  l=1.40u ng=1 ; seven amplifiers' first-stage tails
XNSL2 0            sense_enable  0      0      sg13_lv_nmos w=12.60u l=1.00u ng=1 ; seven amplifiers' second-stage tails
XPSL  vperi        sense_enable  vperi  vperi  sg13_lv_pmos w=8.40u  l=0.13u ng=1 ; seven amplifiers' reset devices, four each
CSAE  sense_enable 0             10f                                            ; estimate: 50 um Metal2 across the sense amplifiers

* LE
XPLE1 latch_b      latch_buf     vbench vbench sg13_lv_pmos w=2.50u  l=0.13u ng=1
XNLE1 latch_b      latch_buf     0      0      sg13_lv_nmos w=1.00u  l=0.13u ng=1
XPLE2 latch_enable latch_b       vbench vbench sg13_lv_pmos w=4.00u  l=0.13u ng=2
XNLE2 latch_enable latch_b       0      0      sg13_lv_nmos w=2.00u  l=0.13u ng=1
XPLL  vperi        latch_enable  vperi  vperi  sg13_lv_pmos w=5.25u  l=0.13u ng=1 ; seven data latches' LE gates
XNLL  0            latch_enable  0      0      sg13_lv_nmos w=4.20u  l=0.13u ng=1 ; as above
CLE   latch_enable 0             10f                                            ; estimate: 50 um Metal2 across the data latches

* PRE_B, active low
XPPR1 precharge    precharge_buf vbench vbench sg13_lv_pmos w=3.00u  l=0.13u ng=2
XNPR1 precharge    precharge_buf 0      0      sg13_lv_nmos w=1.50u  l=0.13u ng=1
XPPR2 pre_b        precharge     vbench vbench sg13_lv_pmos w=6.00u  l=0.13u ng=3
XNPR2 pre_b        precharge     0      0      sg13_lv_nmos w=2.00u  l=0.13u ng=1
XPPRL vperi        pre_b         vperi  vperi  sg13_lv_pmos w=9.10u  l=0.13u ng=1 ; seven columns' precharge gates
CPRE  pre_b        0             5.48f                                          ; estimate: 27 um Metal1, as in the core

* RSEL_B, active low
XPRS1 select       select_buf    vbench vbench sg13_lv_pmos w=3.00u  l=0.13u ng=2
XNRS1 select       select_buf    0      0      sg13_lv_nmos w=1.50u  l=0.13u ng=1
XPRS2 rsel_b       select        vbench vbench sg13_lv_pmos w=4.00u  l=0.13u ng=2
XNRS2 rsel_b       select        0      0      sg13_lv_nmos w=2.00u  l=0.13u ng=1
XPRSL vperi        rsel_b        vperi  vperi  sg13_lv_pmos w=8.40u  l=0.13u ng=1 ; seven columns' read multiplexer gates
XPRSQ vperi        rsel_b        vperi  vperi  sg13_lv_pmos w=2.10u  l=0.13u ng=1 ; seven amplifiers' equalizer NAND2 gates
XNRSQ 0            rsel_b        0      0      sg13_lv_nmos w=2.10u  l=0.13u ng=1 ; as above
CRSEL rsel_b       0             8f                                             ; estimate: 40 um Metal2 across the columns

* SEC_B, active low
XPSE1 section      section_buf   vbench vbench sg13_lv_pmos w=3.00u  l=0.13u ng=2
XNSE1 section      section_buf   0      0      sg13_lv_nmos w=1.50u  l=0.13u ng=1
XPSE2 sec_b        section       vbench vbench sg13_lv_pmos w=3.00u  l=0.13u ng=2
XNSE2 sec_b        section       0      0      sg13_lv_nmos w=3.00u  l=0.13u ng=2
XPSEL vperi        sec_b         vperi  vperi  sg13_lv_pmos w=12.00u l=0.13u ng=2 ; fifteen other rows' section gates
XNSEL 0            sec_b         0      0      sg13_lv_nmos w=4.50u  l=0.13u ng=1 ; as above
CSEC  sec_b        0             6.76f                                          ; estimate: 34 um Metal2, as in the core

*----------------------------------------------------------------------
* Column
*----------------------------------------------------------------------
* The bit lines carry one lumped wire estimate, so every row sees the
* same path and row 15 stands for the far cell. The other rows hold the
* opposite data, so their leakage works against the split.
XGATE   mwl_b sec_b low swl vperi 0 twr_section_gate
XNWL    0 swl 0 0 sg13_lv_nmos w=2.80u l=0.15u ng=1 ; access gates of the seven other cells on the word line
CSWL    swl 0 4.48f                               ; estimate: 22 um poly and Metal1, as in the core

XCELL0  bl0 blb0 0   varr 0 twr_bitcell
XCELL1  bl0 blb0 0   varr 0 twr_bitcell
XCELL2  bl0 blb0 0   varr 0 twr_bitcell
XCELL3  bl0 blb0 0   varr 0 twr_bitcell
XCELL4  bl0 blb0 0   varr 0 twr_bitcell
XCELL5  bl0 blb0 0   varr 0 twr_bitcell
XCELL6  bl0 blb0 0   varr 0 twr_bitcell
XCELL7  bl0 blb0 0   varr 0 twr_bitcell
XCELL8  bl0 blb0 0   varr 0 twr_bitcell
XCELL9  bl0 blb0 0   varr 0 twr_bitcell
XCELL10 bl0 blb0 0   varr 0 twr_bitcell
XCELL11 bl0 blb0 0   varr 0 twr_bitcell
XCELL12 bl0 blb0 0   varr 0 twr_bitcell
XCELL13 bl0 blb0 0   varr 0 twr_bitcell
XCELL14 bl0 blb0 0   varr 0 twr_bitcell
XCELL15 bl0 blb0 swl varr 0 twr_bitcell
CBL0    bl0  0 11.8f ; wiring of the drawn core, most of any extracted bit line
CBLB0   blb0 0 11.8f ; wiring of the drawn core, most of any extracted bit line
XPRE0   bl0 blb0 pre_b vperi twr_precharge

* section 1 stays precharged behind its multiplexer, which stays off
XPRE1   bl1 blb1 low vperi twr_precharge
CBL1    bl1  0 11.8f ; wiring of the drawn core, most of any extracted bit line
CBLB1   blb1 0 11.8f ; wiring of the drawn core, most of any extracted bit line

*----------------------------------------------------------------------
* Read path
*----------------------------------------------------------------------
* The drawn read path of bit 0, extracted, with its output driver on the
* same supply as the rest of it.
XPATH bl0 blb0 bl1 blb1 low low rsel_b high low low sense_enable equalize low latch_enable high q
+ vperi vperi 0 twr_read_path
XLOAD q_load q vbench 0 sg13g2_inv_1
CQ    q 0 20f ; estimate: output wire

*----------------------------------------------------------------------
* Offset sweep
*----------------------------------------------------------------------
* The sense lines lie inside the drawn cell, so the DC sweep forces the
* bit lines of section 0 through 1 mOhm with the multiplexer on and the
* precharge and sense-line equalizer off. No current flows through the
* multiplexer in DC, so the sense lines take the forced levels. The
* sources are left on 1 TOhm for the transients. The common mode stays
* at VDDP, the level at which SAE opens.
VMID   mid       0   {vdd}
VDIFF  diff      0   0
ESL    force_bl  mid diff 0  0.5
ESLB   force_blb mid diff 0 -0.5
RSL    force_bl  bl0  1e12
RSLB   force_blb blb0 1e12

*----------------------------------------------------------------------
* Initial state
*----------------------------------------------------------------------
* bit is the far cell's data. The amplifier and the data latch start at
* the opposite value for the first read and hold the read value for the
* second, so a wrong-way pulse of either would show on the latch.
.param bit = 1
.ic v(xcell15.q)={bit*vdd}     v(xcell15.qb)={(1-bit)*vdd}
.ic v(xcell0.q)={(1-bit)*vdd}  v(xcell0.qb)={bit*vdd}
.ic v(xcell1.q)={(1-bit)*vdd}  v(xcell1.qb)={bit*vdd}
.ic v(xcell2.q)={(1-bit)*vdd}  v(xcell2.qb)={bit*vdd}
.ic v(xcell3.q)={(1-bit)*vdd}  v(xcell3.qb)={bit*vdd}
.ic v(xcell4.q)={(1-bit)*vdd}  v(xcell4.qb)={bit*vdd}
.ic v(xcell5.q)={(1-bit)*vdd}  v(xcell5.qb)={bit*vdd}
.ic v(xcell6.q)={(1-bit)*vdd}  v(xcell6.qb)={bit*vdd}
.ic v(xcell7.q)={(1-bit)*vdd}  v(xcell7.qb)={bit*vdd}
.ic v(xcell8.q)={(1-bit)*vdd}  v(xcell8.qb)={bit*vdd}
.ic v(xcell9.q)={(1-bit)*vdd}  v(xcell9.qb)={bit*vdd}
.ic v(xcell10.q)={(1-bit)*vdd} v(xcell10.qb)={bit*vdd}
.ic v(xcell11.q)={(1-bit)*vdd} v(xcell11.qb)={bit*vdd}
.ic v(xcell12.q)={(1-bit)*vdd} v(xcell12.qb)={bit*vdd}
.ic v(xcell13.q)={(1-bit)*vdd} v(xcell13.qb)={bit*vdd}
.ic v(xcell14.q)={(1-bit)*vdd} v(xcell14.qb)={bit*vdd}
.ic v(xpath.sense)={(1-bit)*vdd}        v(xpath.xsense.out_b)={bit*vdd}
.ic v(xpath.xlatch.lb)={bit*vdd}        v(xpath.latch)={(1-bit)*vdd}

*----------------------------------------------------------------------
* Analyses
*----------------------------------------------------------------------
* The inner nets of the drawn cell are copied to short names for the
* wave files.
.save v(swl) v(sense_enable) v(latch_enable) v(bl0) v(blb0) v(xpath.sl) v(xpath.slb) v(xpath.sense)
+ v(xpath.latch) v(xpath.xsense.oa) v(xpath.xsense.ob) v(xpath.xsense.o2) v(xpath.xsense.o2b) v(xpath.xsense.ta)
+ v(xpath.xsense.tb) v(xpath.xsense.ma) v(xpath.xsense.mb) v(vperi)

.control
set wr_singlescale
set wr_vecnames

* read of a 1, then of a 0
tran 5p 10.6n 0 20p
let sl = v(xpath.sl)
let slb = v(xpath.slb)
let sa_out = v(xpath.sense)
let dl_out = v(xpath.latch)
let sa_o2 = v(xpath.xsense.o2)
let sa_o2b = v(xpath.xsense.o2b)
wrdata sense_read_1.txt v(swl) v(sense_enable) v(latch_enable) v(bl0) v(blb0) sl slb sa_out dl_out sa_o2 sa_o2b
alterparam bit = 0
reset
tran 5p 10.6n 0 20p
let sl = v(xpath.sl)
let slb = v(xpath.slb)
let sa_out = v(xpath.sense)
let dl_out = v(xpath.latch)
let sa_o2 = v(xpath.xsense.o2)
let sa_o2b = v(xpath.xsense.o2b)
wrdata sense_read_0.txt v(swl) v(sense_enable) v(latch_enable) v(bl0) v(blb0) sl slb sa_out dl_out sa_o2 sa_o2b

* First-stage operating point with both inputs at VDDP, in the same
* sample. The devices of the extracted cell are renumbered, so it is read
* from the nodes: the least drain-source voltage of the input pairs and
* the mirrors' source-gate voltage.
let supply = @vhigh[dc]
alter veq  dc = 0
alter vsae dc = $&supply
alter vpre dc = $&supply
alter vrsel dc = 0
alter rsl  = 1m
alter rslb = 1m
op
let pair = v(xpath.xsense.oa) - v(xpath.xsense.ta)
if v(xpath.xsense.ma) - v(xpath.xsense.ta) < pair
  let pair = v(xpath.xsense.ma) - v(xpath.xsense.ta)
end
if v(xpath.xsense.ob) - v(xpath.xsense.tb) < pair
  let pair = v(xpath.xsense.ob) - v(xpath.xsense.tb)
end
if v(xpath.xsense.mb) - v(xpath.xsense.tb) < pair
  let pair = v(xpath.xsense.mb) - v(xpath.xsense.tb)
end
let pair_vds_mv   = 1000 * pair
let mirror_vsg_mv = 1000 * (v(vperi) - v(xpath.xsense.ma))
let common_mv     = 1000 * v(xpath.xsense.ta)
echo "pair_vds_mv = $&pair_vds_mv"
echo "mirror_vsg_mv = $&mirror_vsg_mv"
echo "tail_node_mv = $&common_mv"

* offset sweep
dc vdiff -0.15 0.15 0.001
let sl = v(xpath.sl)
let slb = v(xpath.slb)
let sa_oa = v(xpath.xsense.oa)
let sa_ob = v(xpath.xsense.ob)
let sa_o2 = v(xpath.xsense.o2)
let sa_o2b = v(xpath.xsense.o2b)
wrdata sense_offset.txt sl slb sa_oa sa_ob sa_o2 sa_o2b
rusage time totiter traniter accept rejected
.endc

.end
