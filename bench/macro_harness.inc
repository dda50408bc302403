*----------------------------------------------------------------------
* macro_harness.inc  Supplies, pin drivers and loads of the macro
*----------------------------------------------------------------------

* The macro has its own supply, so its currents exclude the drivers and loads.
* Each pin is fed through a 0 V source, whose current counts as pin current.
* The supply is up at the start, with SLEEP high and the array in a set state.

*----------------------------------------------------------------------
* supplies
*----------------------------------------------------------------------
VDDM   vddm   0 {vdd}
VBENCH vbench 0 {vdd}

*----------------------------------------------------------------------
* pin drivers
*----------------------------------------------------------------------
XDRIVE_A0     a0_drv a0_src vbench 0 sg13g2_buf_2
XDRIVE_A1     a1_drv a1_src vbench 0 sg13g2_buf_2
XDRIVE_A2     a2_drv a2_src vbench 0 sg13g2_buf_2
XDRIVE_A3     a3_drv a3_src vbench 0 sg13g2_buf_2
XDRIVE_A4     a4_drv a4_src vbench 0 sg13g2_buf_2
XDRIVE_D0     d0_drv d0_src vbench 0 sg13g2_buf_2
XDRIVE_D1     d1_drv d1_src vbench 0 sg13g2_buf_2
XDRIVE_D2     d2_drv d2_src vbench 0 sg13g2_buf_2
XDRIVE_D3     d3_drv d3_src vbench 0 sg13g2_buf_2
XDRIVE_D4     d4_drv d4_src vbench 0 sg13g2_buf_2
XDRIVE_D5     d5_drv d5_src vbench 0 sg13g2_buf_2
XDRIVE_D6     d6_drv d6_src vbench 0 sg13g2_buf_2
XDRIVE_D7     d7_drv d7_src vbench 0 sg13g2_buf_2
XDRIVE_WE     we_drv we_src vbench 0 sg13g2_buf_2
XDRIVE_SLEEP  sleep_drv sleep_src vbench 0 sg13g2_buf_2
XDRIVE_CLK    clk_drv clk_src vbench 0 sg13g2_buf_2
VPIN_A0     a0_drv a0 0
VPIN_A1     a1_drv a1 0
VPIN_A2     a2_drv a2 0
VPIN_A3     a3_drv a3 0
VPIN_A4     a4_drv a4 0
VPIN_D0     d0_drv d0 0
VPIN_D1     d1_drv d1 0
VPIN_D2     d2_drv d2 0
VPIN_D3     d3_drv d3 0
VPIN_D4     d4_drv d4 0
VPIN_D5     d5_drv d5 0
VPIN_D6     d6_drv d6 0
VPIN_D7     d7_drv d7 0
VPIN_WE     we_drv we 0
VPIN_SLEEP  sleep_drv sleep 0
VPIN_CLK    clk_drv clk 0

*----------------------------------------------------------------------
* macro
*----------------------------------------------------------------------
XDUT a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we sleep clk q0 q1 q2 q3 q4 q5 q6 q7 ready vddm 0 towerwordram

*----------------------------------------------------------------------
* next-stage loads
*----------------------------------------------------------------------
XLOAD_Q0     q0_next q0 vbench 0 sg13g2_inv_1
CWIRE_Q0     q0 0 20f
XLOAD_Q1     q1_next q1 vbench 0 sg13g2_inv_1
CWIRE_Q1     q1 0 20f
XLOAD_Q2     q2_next q2 vbench 0 sg13g2_inv_1
CWIRE_Q2     q2 0 20f
XLOAD_Q3     q3_next q3 vbench 0 sg13g2_inv_1
CWIRE_Q3     q3 0 20f
XLOAD_Q4     q4_next q4 vbench 0 sg13g2_inv_1
CWIRE_Q4     q4 0 20f
XLOAD_Q5     q5_next q5 vbench 0 sg13g2_inv_1
CWIRE_Q5     q5 0 20f
XLOAD_Q6     q6_next q6 vbench 0 sg13g2_inv_1
CWIRE_Q6     q6 0 20f
XLOAD_Q7     q7_next q7 vbench 0 sg13g2_inv_1
CWIRE_Q7     q7 0 20f
XLOAD_READY  ready_next ready vbench 0 sg13g2_inv_1
CWIRE_READY  ready 0 20f
