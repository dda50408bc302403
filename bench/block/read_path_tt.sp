towerwordram read path, bit 0

*----------------------------------------------------------------------
* read_path_tt.sp  Bit 0 write, read and core leakage
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
* The bench buffers sit on VBENCH, so every other source carries only
* its own blocks. VBIT feeds the drawn read path but its output driver,
* which is on VOUT.
VBENCH vbench 0 {vdd}
VARR   varr   0 {vdd}
VARRP  varrp  0 {vdd}
VBIT   vbit   0 {vdd}
VOUT   vout   0 {vdd}

*----------------------------------------------------------------------
* Control waveforms
*----------------------------------------------------------------------
* One operation every 4 ns from 1 ns: write 1 to (3,0), read it, write 1
* to (3,1), read it, write 0 to (3,0), read it, write 0 to (3,1), read it.
* D changes on the falling edge of WE, to show that the column latch has
* closed in time.
VEQ     eq_in     0 PWL(0n 0 1n 0 1.05n {vdd} 1.6n {vdd} 1.65n 0 5n 0 5.05n {vdd} 5.6n {vdd} 5.65n 0
+ 9n 0 9.05n {vdd} 9.6n {vdd} 9.65n 0 13n 0 13.05n {vdd} 13.6n {vdd} 13.65n 0
+ 17n 0 17.05n {vdd} 17.6n {vdd} 17.65n 0 21n 0 21.05n {vdd} 21.6n {vdd} 21.65n 0
+ 25n 0 25.05n {vdd} 25.6n {vdd} 25.65n 0 29n 0 29.05n {vdd} 29.6n {vdd} 29.65n 0)
VSAE    sae_in    0 PWL(0n 0 5.8n 0 5.85n {vdd} 8.2n {vdd} 8.25n 0 13.8n 0 13.85n {vdd} 16.2n {vdd} 16.25n 0
+ 21.8n 0 21.85n {vdd} 24.2n {vdd} 24.25n 0 29.8n 0 29.85n {vdd} 32.2n {vdd} 32.25n 0)
VLE     le_in     0 PWL(0n 0 5.8n 0 5.85n {vdd} 8n {vdd} 8.05n 0 13.8n 0 13.85n {vdd} 16n {vdd} 16.05n 0
+ 21.8n 0 21.85n {vdd} 24n {vdd} 24.05n 0 29.8n 0 29.85n {vdd} 32n {vdd} 32.05n 0)
VWE     we_in     0 PWL(0n 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0
+ 17n 0 17.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 28n {vdd} 28.05n 0)
VD      d_in      0 PWL(0n 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0
+ 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 28n 0 28.05n {vdd})
VSEC0   sec_b0_in 0 PWL(0n {vdd} 1.8n {vdd} 1.85n 0 4.3n 0 4.35n {vdd} 5.8n {vdd} 5.85n 0 8.2n 0 8.25n {vdd}
+ 17.8n {vdd} 17.85n 0 20.3n 0 20.35n {vdd} 21.8n {vdd} 21.85n 0 24.2n 0 24.25n {vdd})
VSEC1   sec_b1_in 0 PWL(0n {vdd} 9.8n {vdd} 9.85n 0 12.3n 0 12.35n {vdd} 13.8n {vdd} 13.85n 0 16.2n 0 16.25n {vdd}
+ 25.8n {vdd} 25.85n 0 28.3n 0 28.35n {vdd} 29.8n {vdd} 29.85n 0 32.2n 0 32.25n {vdd})
VPRE0   pre_b0_in 0 PWL(0n 0 1.6n 0 1.65n {vdd} 4.6n {vdd} 4.65n 0 5.6n 0 5.65n {vdd} 8.5n {vdd} 8.55n 0
+ 17.6n 0 17.65n {vdd} 20.6n {vdd} 20.65n 0 21.6n 0 21.65n {vdd} 24.5n {vdd} 24.55n 0)
VPRE1   pre_b1_in 0 PWL(0n 0 9.6n 0 9.65n {vdd} 12.6n {vdd} 12.65n 0 13.6n 0 13.65n {vdd} 16.5n {vdd} 16.55n 0
+ 25.6n 0 25.65n {vdd} 28.6n {vdd} 28.65n 0 29.6n 0 29.65n {vdd} 32.5n {vdd} 32.55n 0)
VWSEL0  wsel0_in  0 PWL(0n 0 1.8n 0 1.85n {vdd} 4.3n {vdd} 4.35n 0 17.8n 0 17.85n {vdd} 20.3n {vdd} 20.35n 0)
VWSEL1  wsel1_in  0 PWL(0n 0 9.8n 0 9.85n {vdd} 12.3n {vdd} 12.35n 0 25.8n 0 25.85n {vdd} 28.3n {vdd} 28.35n 0)
VMWL3   mwl_b3_in 0 PWL(0n {vdd} 0.5n {vdd} 0.55n 0 34n 0 34.05n {vdd})
VREADY  ready_in  0 PWL(0n 0 0.5n 0 0.55n {vdd})
VCLAMP  clamp_in  0 0

*----------------------------------------------------------------------
* Input buffers
*----------------------------------------------------------------------
XBEQ    eq      eq_in     vbench 0 sg13g2_buf_1
XBSAE   sae     sae_in    vbench 0 sg13g2_buf_1
XBLE    le      le_in     vbench 0 sg13g2_buf_1
XBWE    we      we_in     vbench 0 sg13g2_buf_1
XBD     d       d_in      vbench 0 sg13g2_buf_1
XBSEC0  sec_b0  sec_b0_in vbench 0 sg13g2_buf_4
XBSEC1  sec_b1  sec_b1_in vbench 0 sg13g2_buf_4
XBPRE0  pre_b0  pre_b0_in vbench 0 sg13g2_buf_4
XBPRE1  pre_b1  pre_b1_in vbench 0 sg13g2_buf_4
XBRSEL0 rsel_b0 sec_b0_in vbench 0 sg13g2_buf_1
XBRSEL1 rsel_b1 sec_b1_in vbench 0 sg13g2_buf_1
XBWSEL0 wsel0   wsel0_in  vbench 0 sg13g2_buf_1
XBWSEL1 wsel1   wsel1_in  vbench 0 sg13g2_buf_1
XBMWL3  mwl_b3  mwl_b3_in vbench 0 sg13g2_buf_2
XBREADY ready   ready_in  vbench 0 sg13g2_buf_1
XBCLAMP clamp   clamp_in  vbench 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Core, bit 0 read path and load
*----------------------------------------------------------------------
* Rows other than 3 are tied off, and columns other than 0 and 8 are
* left to their precharge.
XCORE vbench vbench vbench mwl_b3 vbench vbench vbench vbench
+ vbench vbench vbench vbench vbench vbench vbench vbench
+ sec_b0 sec_b1 pre_b0 pre_b1 clamp
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ varr varrp 0 twr_core

XPATH bl0 blb0 bl8 blb8 d we rsel_b0 rsel_b1 wsel0 wsel1 sae eq clamp le ready q vout vbit 0 twr_read_path

XLOAD q_load q vbench 0 sg13g2_inv_1
CQ    q      0 20f

* start with a 0 in the sense amplifier and data latches
.ic v(xpath.sense)=0 v(xpath.xsense.out_b)={vdd} v(xpath.xlatch.lb)={vdd}

*----------------------------------------------------------------------
* Analysis
*----------------------------------------------------------------------
.save v(vbench) v(sec_b0) v(sae) v(le) v(bl0) v(blb0) v(bl8) v(blb8)
+ v(xcore.swl3_0) v(xcore.swl3_1) v(xpath.sense) v(q)
+ i(varr) i(varrp) i(vbit) i(vout)
* KLU avoids a sparse-solver stall on the cold corners. The step is held
* under 50 ps, because at fs, 1.32 V, -40 C the run stopped with
* "timestep too small" in the EQ stimulus buffer at its first edge.
.option klu
.tran 0.1n 40n 0 50p

.control
run
meas tran supply find v(vbench) at=0.5n
let half = supply / 2
let low  = supply / 10
let high = supply * 9 / 10

* bit-line split 0.4 ns after SWL crosses VDD/2
meas tran tswl1 when v(xcore.swl3_0)=$&half rise=1 td=5n
meas tran tswl2 when v(xcore.swl3_1)=$&half rise=1 td=13n
meas tran tswl3 when v(xcore.swl3_0)=$&half rise=1 td=21n
meas tran tswl4 when v(xcore.swl3_1)=$&half rise=1 td=29n
let at1 = tswl1 + 0.4n
let at2 = tswl2 + 0.4n
let at3 = tswl3 + 0.4n
let at4 = tswl4 + 0.4n
let pair0 = v(bl0) - v(blb0)
let pair8 = v(bl8) - v(blb8)
meas tran split1 find pair0 at=$&at1
meas tran split2 find pair8 at=$&at2
meas tran split3 find pair0 at=$&at3
meas tran split4 find pair8 at=$&at4

* word line
meas tran t_sec_swl  trig v(sec_b0) val=$&half fall=1 td=5n targ v(xcore.swl3_0) val=$&half rise=1 td=5n
meas tran t_swl_rise trig v(xcore.swl3_0) val=$&low rise=1 td=5n targ v(xcore.swl3_0) val=$&high rise=1 td=5n

* sense amplifier, latch and driver, read 1 rises and read 3 falls
meas tran t_sae_out_r trig v(sae) val=$&half rise=1 td=5n targ v(xpath.sense) val=$&half rise=1 td=5n
meas tran t_sae_out_f trig v(sae) val=$&half rise=1 td=21n targ v(xpath.sense) val=$&half fall=1 td=21n
meas tran t_out_q_r   trig v(xpath.sense) val=$&half rise=1 td=5n targ v(q) val=$&half rise=1 td=5n
meas tran t_out_q_f   trig v(xpath.sense) val=$&half fall=1 td=21n targ v(q) val=$&half fall=1 td=21n

* Q must hold through reads 2 and 4, which repeat the data
meas tran q_min2 min v(q) from=13.8n to=16.5n
meas tran q_max4 max v(q) from=29.8n to=32.5n

* read data at the end of each read
meas tran q1 find v(q) at=8.5n
meas tran q2 find v(q) at=16.5n
meas tran q3 find v(q) at=24.5n
meas tran q4 find v(q) at=32.5n

* read energy, core and one bit, and the read path's VDDP current while
* SAE is high, which is the sense amplifier's, the column and latches
* drawing none at rest
let icore = i(varr) + i(varrp)
let ibit  = i(vbit) + i(vout)
meas tran core1  integ icore from=5n  to=9n
meas tran core3  integ icore from=21n to=25n
meas tran bit1   integ ibit  from=5n  to=9n
meas tran bit3   integ ibit  from=21n to=25n
meas tran isa_on avg i(vbit) from=6n  to=8.2n

* core leakage, every word line off
meas tran ileak_arr avg i(varr)  from=36n to=40n
meas tran ileak_per avg i(varrp) from=36n to=40n

* figures
let split_r1_mv       = 1000 * split1
let split_r2_mv       = 1000 * split2
let split_r3_mv       = -1000 * split3
let split_r4_mv       = -1000 * split4
let swl_delay_ps      = 1e12 * t_sec_swl
let swl_rise_ps       = 1e12 * t_swl_rise
let sense_delay_ps    = 1e12 * (t_sae_out_r + t_sae_out_f) / 2
let latch_driver_ps   = 1e12 * (t_out_q_r + t_out_q_f) / 2
let q_hold_error_mv   = 1000 * (supply - q_min2 + q_max4)
let read1             = q1 gt half
let read2             = q2 gt half
let read3             = q3 gt half
let read4             = q4 gt half
let core_energy_fj    = -1e15 * supply * (core1 + core3) / 2
let bit_energy_fj     = -1e15 * supply * (bit1 + bit3) / 2
let sense_amp_ua      = -1e6 * isa_on
let leak_array_na     = -1e9 * ileak_arr
let leak_periphery_na = -1e9 * ileak_per
echo "split_r1_mv = $&split_r1_mv"
echo "split_r2_mv = $&split_r2_mv"
echo "split_r3_mv = $&split_r3_mv"
echo "split_r4_mv = $&split_r4_mv"
echo "swl_delay_ps = $&swl_delay_ps"
echo "swl_rise_ps = $&swl_rise_ps"
echo "sense_delay_ps = $&sense_delay_ps"
echo "latch_driver_ps = $&latch_driver_ps"
echo "q_hold_error_mv = $&q_hold_error_mv"
echo "read1 = $&read1"
echo "read2 = $&read2"
echo "read3 = $&read3"
echo "read4 = $&read4"
echo "core_energy_fj = $&core_energy_fj"
echo "bit_energy_fj = $&bit_energy_fj"
echo "sense_amp_ua = $&sense_amp_ua"
echo "leak_array_na = $&leak_array_na"
echo "leak_periphery_na = $&leak_periphery_na"
.endc

.end
