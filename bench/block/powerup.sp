towerwordram header and wake-up sequencer at power-up
*----------------------------------------------------------------------
* powerup.sp  Supply ramp from 0 V with SLEEP high
*----------------------------------------------------------------------

* Trapezoidal integration keeps the averaged supply current charge-exact,
* so leakage of a few nA is not lost under the CLK spikes.
.option method=trap reltol=1e-4

*----------------------------------------------------------------------
* Supply
*----------------------------------------------------------------------
* The controller shares the macro's supply, so the bench buffers ramp
* with it. VMACRO measures the macro alone. ramp is the rise time from
* 0 V, run fast and then slow. The ammeter's current is positive into
* the macro.
.param ramp = 20n
VRAMP  supply    0         PWL(0 0 {ramp} {vdd})
VMACRO supply    vdd_macro 0

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* SLEEP is driven high from the ramping supply, and CLK runs at 200 MHz
* from the start.
VCLK   clk_in   0 PULSE(0 {vdd} 1n 20p 20p 2.48n 5n)
XBSLEEP SLEEP supply supply 0 sg13g2_buf_1
XBCLK   CLK   clk_in supply 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Blocks
*----------------------------------------------------------------------
XHEADER SLEEP VDDP vdd_macro 0 twr_header
XWAKE   CLK SLEEP READY HOLD vdd_macro 0 twr_wake

*----------------------------------------------------------------------
* Loads
*----------------------------------------------------------------------
* periphery, estimates
CDECAP VDDP 0    2p
RPERI  VDDP peri 100
CPERI  peri 0    1p

* READY and HOLD gates and wires, estimates
XLREADY ready_load READY supply 0 sg13g2_inv_2
XLHOLD  hold_load  HOLD  supply 0 sg13g2_inv_4
CREADY  READY      0     20f
CHOLD   HOLD       0     50f

*----------------------------------------------------------------------
* Runs
*----------------------------------------------------------------------
* The run starts with every node at 0 V, as the supply does.
.save v(supply) v(VDDP) v(READY) v(HOLD) v(SLEEP) i(VMACRO)

.control
let worst_vddp  = -1e3
let worst_ready = -1e3
let worst_hold  = -1e3
let worst_idd   = -1e3
let worst_peak  = -1e3
let worst_ratio = -1e3
let worst_onset = -1e3
let runs = 0
foreach rise 20e-9 2e-6
  alterparam ramp = $rise
  reset
  let stop = $rise + 40e-9
  tran 20p $&stop 0 100p uic
  let top  = $rise
  let from = $rise + 20e-9
  meas tran vddp_max  max v(VDDP)  from=0 to=$&stop
  meas tran ready_max max v(READY) from=0 to=$&stop
  meas tran hold_min  min v(HOLD)  from=$&top to=$&stop
  meas tran idd_avg   avg i(VMACRO) from=$&from to=$&stop
  meas tran idd_peak  max i(VMACRO) from=0 to=$&stop
  meas tran supply_end find v(supply) at=$&stop

  * READY against the supply of the moment, once the supply passes 0.3 V,
  * and the supply at which HOLD last comes within 10 % of it
  let awake = v(supply) gt 0.3
  let ready_share = awake * v(READY) / (v(supply) + 1 - awake)
  let hold_gap = v(HOLD) - 0.9 * v(supply)
  meas tran ready_ratio max ready_share from=0 to=$&stop
  meas tran t_hold when hold_gap=0 cross=LAST
  meas tran hold_supply find v(supply) at=t_hold
  let hold_drop = supply_end - hold_min
  let idd_end   = idd_avg
  let idd_top   = idd_peak
  if vddp_max > worst_vddp
    let worst_vddp = vddp_max
  end
  if ready_max > worst_ready
    let worst_ready = ready_max
  end
  if hold_drop > worst_hold
    let worst_hold = hold_drop
  end
  if idd_end > worst_idd
    let worst_idd = idd_end
  end
  if idd_top > worst_peak
    let worst_peak = idd_top
  end
  if ready_ratio > worst_ratio
    let worst_ratio = ready_ratio
  end
  if hold_supply > worst_onset
    let worst_onset = hold_supply
  end
  let runs = runs + 1
end

let vddp_peak_mv   = 1000 * worst_vddp
let ready_peak_mv  = 1000 * worst_ready
let hold_drop_mv   = 1000 * worst_hold
let supply_ua      = 1e6 * worst_idd
let supply_peak_ma = 1e3 * worst_peak
let ready_share_pct = 100 * worst_ratio
let hold_onset_mv  = 1000 * worst_onset
echo "ramps = $&runs"
echo "vddp_peak_mv = $&vddp_peak_mv"
echo "ready_peak_mv = $&ready_peak_mv"
echo "hold_drop_mv = $&hold_drop_mv"
echo "supply_ua = $&supply_ua"
echo "supply_peak_ma = $&supply_peak_ma"
echo "ready_share_pct = $&ready_share_pct"
echo "hold_onset_mv = $&hold_onset_mv"
.endc

.end
