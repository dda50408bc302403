towerwordram header and wake-up sequencer
*----------------------------------------------------------------------
* wake_tt.sp  Wake-up of the header and sequencer
*----------------------------------------------------------------------

* Trapezoidal integration keeps the averaged supply current charge-exact,
* so the sleep current of a few nA is not lost under the CLK spikes.
.option method=trap reltol=1e-4

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------

VBENCH bench     0 {vdd}
VMACRO vdd_macro 0 {vdd}

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------

* SLEEP falls about 50 ps before the CLK edge at 15 ns and rises at 34 ns
VSLEEP sleep_in 0 PWL(0 {vdd} 14.92n {vdd} 14.96n 0 34.0n 0 34.04n {vdd})
VCLK   clk_in   0 PULSE(0 {vdd} 0 20p 20p 2.48n 5n)

XBSLEEP SLEEP sleep_in bench 0 sg13g2_buf_1
XBCLK   CLK   clk_in   bench 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Blocks
*----------------------------------------------------------------------

* VHEADER is an ammeter for the header's own share of the sleep current
VHEADER vdd_macro vdd_header 0
XHEADER SLEEP VDDP vdd_header 0 twr_header
XWAKE   CLK SLEEP READY HOLD vdd_macro 0 twr_wake

*----------------------------------------------------------------------
* Loads
*----------------------------------------------------------------------

* periphery, estimates
CDECAP VDDP 0     2p
RPERI  VDDP peri  100
CPERI  peri 0     1p

* Read current, estimate: 8 sense amplifiers at 40 uA for 5 ns and three
* 6 mA switching peaks of 300 ps base
IREAD peri 0 PWL(0 0 27n 0 27.02n 0.32m
+ 27.5n 0.32m 27.65n 6.32m 27.8n 0.32m
+ 29.0n 0.32m 29.15n 6.32m 29.3n 0.32m
+ 30.5n 0.32m 30.65n 6.32m 30.8n 0.32m
+ 32.0n 0.32m 32.02n 0)

* READY and HOLD gates and wires, estimates
XLREADY ready_load READY bench 0 sg13g2_inv_2
XLHOLD  hold_load  HOLD  bench 0 sg13g2_inv_4
CREADY  READY      0     20f
CHOLD   HOLD       0     50f

*----------------------------------------------------------------------
* Measurements
*----------------------------------------------------------------------

.save v(SLEEP) v(CLK) v(VDDP) v(READY) i(VMACRO) i(VHEADER)
.tran 10p 36n

.meas tran t_fall           when v(SLEEP)='vdd/2'     fall=1
.meas tran t_edge           when v(CLK)='vdd/2'       rise=1 td=14n
.meas tran t_vddp           when v(VDDP)='0.95*vdd'   rise=1
.meas tran t_ready          when v(READY)='vdd/2'     rise=1
.meas tran t_rise           when v(SLEEP)='vdd/2'     rise=1
.meas tran t_drop           when v(READY)='vdd/2'     fall=1
.meas tran i_peak           min  i(VMACRO)            from=14n to=22n
.meas tran i_sleep          avg  i(VMACRO)            from=4n  to=14n
.meas tran i_header         avg  i(VHEADER)           from=4n  to=14n
.meas tran v_read           avg  v(VDDP)              from=27n to=32n

.meas tran lead_ps          param='(t_edge - t_fall)*1e12'
.meas tran vddp_95_ns       param='(t_vddp - t_fall)*1e9'
.meas tran inrush_ma        param='-i_peak*1e3'
.meas tran ready_ns         param='(t_ready - t_fall)*1e9'
.meas tran sleep_ua         param='-i_sleep*1e6'
.meas tran header_sleep_ua  param='i_header*1e6'
.meas tran read_drop_mv     param='(vdd - v_read)*1e3'
.meas tran ready_fall_ns    param='(t_drop - t_rise)*1e9'

.end
