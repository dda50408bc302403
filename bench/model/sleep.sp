towerwordram model bench, power-down current
*----------------------------------------------------------------------
* sleep.sp  Header, sequencer, outputs and one column in power-down
*----------------------------------------------------------------------

.include model_setup.inc
.include model_loads.inc

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
* VDD feeds the header, the sequencer and the eight output drivers, VARR
* one column of cells, which stands for the sixteen of the array.
VBENCH vbench 0 {vdd}
VDD    vdd    0 {vdd}
VARR   varr   0 {vdd}

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* SLEEP is high throughout and CLK runs at 200 MHz. A sine into the CLK
* buffer sets no breakpoints.
VSLEEP sleep_src 0 {vdd}
VCLK   clk_src   0 SIN({vdd/2} {vdd/2} 200meg 0 0 0)
VLOW   low_src   0 0
XBSLEEP SLEEP sleep_src vbench 0 sg13g2_buf_2
XBCLK   CLK   clk_src   vbench 0 sg13g2_buf_2
XBLOW   low   low_src   vbench 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Blocks
*----------------------------------------------------------------------
XHEADER SLEEP VDDP vdd 0 twr_header
XWAKE   CLK SLEEP READY HOLD vdd 0 twr_wake

* The eight drawn read paths, their output drivers on VDD and the rest on
* the header's VDDP. The controls from the VDDP blocks sit low in
* power-down, and the data latches are cleared while READY is low, so
* every output driver sees a low input. Bit 0 reads the simulated column,
* the others bit lines held low as discharged ones.
XPATH0 bl  blb low low low low low low low low low low HOLD low READY q0 vdd VDDP 0 twr_read_path
XPATH1 low low low low low low low low low low low low HOLD low READY q1 vdd VDDP 0 twr_read_path
XPATH2 low low low low low low low low low low low low HOLD low READY q2 vdd VDDP 0 twr_read_path
XPATH3 low low low low low low low low low low low low HOLD low READY q3 vdd VDDP 0 twr_read_path
XPATH4 low low low low low low low low low low low low HOLD low READY q4 vdd VDDP 0 twr_read_path
XPATH5 low low low low low low low low low low low low HOLD low READY q5 vdd VDDP 0 twr_read_path
XPATH6 low low low low low low low low low low low low HOLD low READY q6 vdd VDDP 0 twr_read_path
XPATH7 low low low low low low low low low low low low HOLD low READY q7 vdd VDDP 0 twr_read_path
CQ0 q0 0 20f ; estimate: output wire, as in the macro benches
CQ1 q1 0 20f ; estimate: output wire, as in the macro benches
CQ2 q2 0 20f ; estimate: output wire, as in the macro benches
CQ3 q3 0 20f ; estimate: output wire, as in the macro benches
CQ4 q4 0 20f ; estimate: output wire, as in the macro benches
CQ5 q5 0 20f ; estimate: output wire, as in the macro benches
CQ6 q6 0 20f ; estimate: output wire, as in the macro benches
CQ7 q7 0 20f ; estimate: output wire, as in the macro benches

* word lines clamped, precharge gates at the discharged VDDP
XCELL0  bl blb low varr 0 twr_bitcell
XCELL1  bl blb low varr 0 twr_bitcell
XCELL2  bl blb low varr 0 twr_bitcell
XCELL3  bl blb low varr 0 twr_bitcell
XCELL4  bl blb low varr 0 twr_bitcell
XCELL5  bl blb low varr 0 twr_bitcell
XCELL6  bl blb low varr 0 twr_bitcell
XCELL7  bl blb low varr 0 twr_bitcell
XCELL8  bl blb low varr 0 twr_bitcell
XCELL9  bl blb low varr 0 twr_bitcell
XCELL10 bl blb low varr 0 twr_bitcell
XCELL11 bl blb low varr 0 twr_bitcell
XCELL12 bl blb low varr 0 twr_bitcell
XCELL13 bl blb low varr 0 twr_bitcell
XCELL14 bl blb low varr 0 twr_bitcell
XCELL15 bl blb low varr 0 twr_bitcell
CBL     bl  0 {bl_wire}
CBLB    blb 0 {bl_wire}
XPRE    bl blb low VDDP twr_precharge

* The run starts from zero (uic) with the cells in a checkerboard, since
* the operating point leaves the cells at their metastable point.
.ic v(xcell0.q)=0     v(xcell0.qb)={vdd}  v(xcell1.q)={vdd}  v(xcell1.qb)=0
.ic v(xcell2.q)=0     v(xcell2.qb)={vdd}  v(xcell3.q)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.q)=0     v(xcell4.qb)={vdd}  v(xcell5.q)={vdd}  v(xcell5.qb)=0
.ic v(xcell6.q)=0     v(xcell6.qb)={vdd}  v(xcell7.q)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.q)=0     v(xcell8.qb)={vdd}  v(xcell9.q)={vdd}  v(xcell9.qb)=0
.ic v(xcell10.q)=0    v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0    v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0    v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

*----------------------------------------------------------------------
* Run
*----------------------------------------------------------------------
* Trapezoidal integration keeps the averaged current charge-exact under
* the CLK edges. The current is taken over one CLK period after 15 ns,
* when the charging of the start has died away.
.option method=trap
.save v(VDDP) v(READY) v(CLK) i(VDD) i(VARR)

.control
set wr_singlescale
set wr_vecnames
tran 20p 20.01n uic
wrdata sleep_waves.txt v(VDDP) v(READY) v(CLK) i(VDD) i(VARR)
rusage time totiter traniter accept rejected
.endc

.end
