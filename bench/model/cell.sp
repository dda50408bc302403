towerwordram model bench, bit-line capacitance and cell read current
*----------------------------------------------------------------------
* cell.sp  C_BL and I_cell for the model's bit-line term
*----------------------------------------------------------------------

.include model_setup.inc
.include model_loads.inc

*----------------------------------------------------------------------
* Bit-line capacitance
*----------------------------------------------------------------------
* One column of section 0 as in a read: every word line off, the read
* multiplexer on and the sense amplifier enabled, so the sense line and
* the amplifier's input gates count with the bit line. Precharge and the
* sense-line equalizer end at 0.15 ns, as EQ ends, and a 5 uA test
* current drawn from BL for 0.5 ns then moves it by about the sensed
* split. C_BL is that charge over the fall. The run starts from set
* states, since the operating point leaves the cells of the column at
* their metastable point.
VDD   vdd   0 {vdd}
VLOW  low   0 0
VHIGH high  0 {vdd}
VPRE  pre_b 0 PWL(0 0 0.15n 0 0.2n {vdd})
VEQ   equalize 0 PWL(0 {vdd} 0.15n {vdd} 0.2n 0)

XCELL0  bl blb low vdd 0 twr_bitcell
XCELL1  bl blb low vdd 0 twr_bitcell
XCELL2  bl blb low vdd 0 twr_bitcell
XCELL3  bl blb low vdd 0 twr_bitcell
XCELL4  bl blb low vdd 0 twr_bitcell
XCELL5  bl blb low vdd 0 twr_bitcell
XCELL6  bl blb low vdd 0 twr_bitcell
XCELL7  bl blb low vdd 0 twr_bitcell
XCELL8  bl blb low vdd 0 twr_bitcell
XCELL9  bl blb low vdd 0 twr_bitcell
XCELL10 bl blb low vdd 0 twr_bitcell
XCELL11 bl blb low vdd 0 twr_bitcell
XCELL12 bl blb low vdd 0 twr_bitcell
XCELL13 bl blb low vdd 0 twr_bitcell
XCELL14 bl blb low vdd 0 twr_bitcell
XCELL15 bl blb low vdd 0 twr_bitcell
CBL     bl  0 {bl_wire}
CBLB    blb 0 {bl_wire}
XPRE    bl blb pre_b vdd twr_precharge
XPRE1   bl1 blb1 low vdd twr_precharge
CBL1    bl1  0 {bl_wire}
CBLB1   blb1 0 {bl_wire}
XPATH   bl blb bl1 blb1 low low low high low low high equalize low low high q_path vdd vdd 0 twr_read_path

ITEST   bl 0 PWL(0 0 0.3n 0 0.31n 5u 0.81n 5u 0.82n 0)

* checkerboard along the column, bit and sense lines precharged
.ic v(xcell0.q)=0     v(xcell0.qb)={vdd}  v(xcell1.q)={vdd}  v(xcell1.qb)=0
.ic v(xcell2.q)=0     v(xcell2.qb)={vdd}  v(xcell3.q)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.q)=0     v(xcell4.qb)={vdd}  v(xcell5.q)={vdd}  v(xcell5.qb)=0
.ic v(xcell6.q)=0     v(xcell6.qb)={vdd}  v(xcell7.q)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.q)=0     v(xcell8.qb)={vdd}  v(xcell9.q)={vdd}  v(xcell9.qb)=0
.ic v(xcell10.q)=0    v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0    v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0    v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(bl)={vdd} v(blb)={vdd} v(xpath.sl)={vdd} v(xpath.slb)={vdd} v(bl1)={vdd} v(blb1)={vdd}

*----------------------------------------------------------------------
* Cell read current
*----------------------------------------------------------------------
* A cell holding 0 with its word line and both bit lines at VDD, the
* start of every read. The current into BL is the read current. It is
* taken from a short transient from a set state, because the operating
* point of a cell with its word line on settles at its metastable point.
VBLR  bl_read  0 {vdd}
VBLBR blb_read 0 {vdd}
XREAD bl_read blb_read high vdd 0 twr_bitcell
.ic v(xread.q)=0 v(xread.qb)={vdd}

*----------------------------------------------------------------------
* Run
*----------------------------------------------------------------------
.control
tran 2p 0.9n uic
meas tran bl_before find v(bl) at=0.3n
meas tran sl_before find v(xpath.sl) at=0.3n
meas tran bl_after find v(bl) at=0.82n
meas tran sl_after find v(xpath.sl) at=0.82n
meas tran read_current find i(vblr) at=0.3n
meas tran read_low find v(xread.q) at=0.3n
meas tran read_high find v(xread.qb) at=0.3n
let c_bl_ff = 1e15 * 5u * 0.51n / (bl_before - bl_after)
let bl_start_v = bl_before
let bl_fall_mv = 1000 * (bl_before - bl_after)
let sl_fall_mv = 1000 * (sl_before - sl_after)
echo "c_bl_ff = $&c_bl_ff"
echo "bl_start_v = $&bl_start_v"
echo "bl_fall_mv = $&bl_fall_mv"
echo "sl_fall_mv = $&sl_fall_mv"
let i_cell_ua = -1e6 * read_current
let read_q_v = read_low
let read_qb_v = read_high
echo "i_cell_ua = $&i_cell_ua"
echo "read_q_v = $&read_q_v"
echo "read_qb_v = $&read_qb_v"
rusage time totiter
.endc

.end
