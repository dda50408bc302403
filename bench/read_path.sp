towerwordram read path bench, sense amplifier to Q on the drawn cell
*----------------------------------------------------------------------
* read_path.sp  SAE to Q delay with a held bit-line split
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
* The stimulus buffers sit on VBENCH, so VPERI and VOUT carry only the
* drawn cell.
VBENCH vbench 0 {vdd}
VPERI  vperi  0 {vdd}
VOUT   vout   0 {vdd}

*----------------------------------------------------------------------
* Bit lines
*----------------------------------------------------------------------
* Each bit line carries the wiring of the drawn core (11.8 fF) and is
* held at its level through 5 kOhm, about the on-resistance of a cell's
* access and pull-down pair, so the multiplexer and the sense-line
* precharge load it as a selected cell would. Section 0 holds a 100 mV
* split, BLB0 low for the first read and BL0 low for the second; the
* split changes while the multiplexer is off. Section 1 stays at VDDP.
.param split = 0.1
.param swap  = 5.0n
VBL0   bl0_level  0 PWL(0 {vdd} {swap} {vdd} {swap+0.1n} {vdd-split})
VBLB0  blb0_level 0 PWL(0 {vdd-split} {swap} {vdd-split} {swap+0.1n} {vdd})
RBL0   bl0_level  bl0  5k
RBLB0  blb0_level blb0 5k
RBL1   vperi      bl1  5k
RBLB1  vperi      blb1 5k
CBL0   bl0  0 11.8f
CBLB0  blb0 0 11.8f
CBL1   bl1  0 11.8f
CBLB1  blb1 0 11.8f

*----------------------------------------------------------------------
* Control
*----------------------------------------------------------------------
* HOLD clears the amplifier's output latch and READY low clears the data
* latch, as after a wake-up, so Q starts at 0. Two reads of section 0
* follow, with EQ falling at t1 and t2. SAE, LE and RSEL_B follow EQ as
* the control blocks drive them at ss, 1.08 V, -40 C: SAE 0.16 ns, LE
* 0.17 ns and RSEL_B 0.41 ns after EQ. LE closes 3 ns after EQ.
.param t1   = 1.0n
.param t2   = 6.2n
.param edge = 40p
VEQ   equalize_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+4.4n} 0 {t1+4.4n+edge} {vdd}
+ {t2} {vdd} {t2+edge} 0 {t2+4.4n} 0 {t2+4.4n+edge} {vdd})
VSAE  sense_src    0 PWL(0 0 {t1+0.16n} 0 {t1+0.16n+edge} {vdd} {t1+3.3n} {vdd} {t1+3.3n+edge} 0
+ {t2+0.16n} 0 {t2+0.16n+edge} {vdd} {t2+3.3n} {vdd} {t2+3.3n+edge} 0)
VLE   latch_src    0 PWL(0 0 {t1+0.175n} 0 {t1+0.175n+edge} {vdd} {t1+3.0n} {vdd} {t1+3.0n+edge} 0
+ {t2+0.175n} 0 {t2+0.175n+edge} {vdd} {t2+3.0n} {vdd} {t2+3.0n+edge} 0)
VRSEL select_src   0 PWL(0 {vdd} {t1+0.465n} {vdd} {t1+0.465n+edge} 0 {t1+3.7n} 0 {t1+3.7n+edge} {vdd}
+ {t2+0.465n} {vdd} {t2+0.465n+edge} 0 {t2+3.7n} 0 {t2+3.7n+edge} {vdd})
VHOLD hold_src     0 PWL(0 {vdd} 0.5n {vdd} {0.5n+edge} 0)
VRDY  ready_src    0 PWL(0 0 0.5n 0 {0.5n+edge} {vdd})
VHIGH high_src     0 {vdd}
VLOW  low_src      0 0

XBEQ   equalize equalize_src vbench 0 sg13g2_buf_2
XBSAE  sense    sense_src    vbench 0 sg13g2_buf_2
XBLE   latch    latch_src    vbench 0 sg13g2_buf_2
XBRSEL rsel_b0  select_src   vbench 0 sg13g2_buf_2
XBHOLD hold     hold_src     vbench 0 sg13g2_buf_1
XBRDY  ready    ready_src    vbench 0 sg13g2_buf_1
XBHIGH high     high_src     vbench 0 sg13g2_buf_1
XBLOW  low      low_src      vbench 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Read path and load
*----------------------------------------------------------------------
XPATH bl0 blb0 bl1 blb1 low low rsel_b0 high low low sense equalize hold latch ready q vout vperi 0
+ twr_read_path
XLOAD q_load q vbench 0 sg13g2_inv_1
CQ    q      0 20f ; estimate: output wire

*----------------------------------------------------------------------
* Analysis
*----------------------------------------------------------------------
.save v(vbench) v(sense) v(q) v(bl0) v(blb0)
.tran 5p 10.6n 0 20p

.control
run
meas tran supply find v(vbench) at=0.5n
let half = supply / 2

* the first read raises Q and the second lowers it
meas tran t_rise trig v(sense) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_fall trig v(sense) val=$&half rise=2 targ v(q) val=$&half fall=1
let worst = t_rise
if t_fall > worst
  let worst = t_fall
end
let t_sae_q_ns = 1e9 * worst
let t_rise_ns  = 1e9 * t_rise
let t_fall_ns  = 1e9 * t_fall
echo "t_sae_q_ns = $&t_sae_q_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
rusage time totiter traniter accept rejected
.endc

.end
