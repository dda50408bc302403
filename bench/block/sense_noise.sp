towerwordram sense amplifier noise bench
*----------------------------------------------------------------------
* sense_noise.sp  Input-referred noise of the sense amplifier
*----------------------------------------------------------------------

* The amplifier is clocked, and ngspice has no periodic noise analysis,
* so the figures are a small-signal estimate at the sensing bias: SAE
* high, EQ low, both sense lines at VDDP, as the sense bench takes its
* operating point.

*----------------------------------------------------------------------
* Supplies
*----------------------------------------------------------------------
VBENCH vbench 0 {vdd}
VPERI  vperi  0 {vdd}

*----------------------------------------------------------------------
* Controls at their sensing levels
*----------------------------------------------------------------------
VSAE  sense_src    0 {vdd}
VEQ   equalize_src 0 0
VLE   latch_src    0 {vdd}
VHIGH high_src     0 {vdd}

XBSAE sense_enable sense_src    vbench 0 sg13g2_buf_1
XBEQ  equalize     equalize_src vbench 0 sg13g2_buf_1
XBLE  latch_enable latch_src    vbench 0 sg13g2_buf_1
XBHI  high         high_src     vbench 0 sg13g2_buf_1

*----------------------------------------------------------------------
* Sense lines
*----------------------------------------------------------------------
* The lines are held by ideal sources around VDDP, so the noise of the
* multiplexer and the cell is left out and only the amplifier is referred
* to its input. VDIFF is the differential input.
VMID  mid  0 {vdd}
VDIFF diff 0 DC 0 AC 1
ESL   sl   mid diff 0  0.5
ESLB  slb  mid diff 0 -0.5

*----------------------------------------------------------------------
* Amplifier and its load
*----------------------------------------------------------------------
* HOLD is high, which clears the output latch and acts on nothing else.
* With HOLD low the latch settles at its metastable point in the
* operating point, with or without a .nodeset.
XSA sl slb sense_enable equalize low high high sa_out vperi 0 twr_sense_amp
XDL sa_out latch_enable high dl_out vperi 0 twr_data_latch

*----------------------------------------------------------------------
* Analyses
*----------------------------------------------------------------------
* The output noise is integrated from 1 MHz, since slower noise moves
* like an offset over a read of a few nanoseconds, and divided by the
* gain at 1 MHz. The density is given at 100 MHz.
.control
op
let first_stage_mv  = 1000 * v(xsa.oa)
let second_stage_mv = 1000 * v(xsa.o2)
let latch_mv        = 1000 * v(sa_out)
echo "oa_mv = $&first_stage_mv"
echo "o2_mv = $&second_stage_mv"
echo "out_mv = $&latch_mv"

noise v(xsa.o2, xsa.o2b) vdiff dec 20 1meg 100g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let low_nv = 1e9 * inoise_spectrum[0]
let density_nv = 1e9 * inoise_spectrum[40]
let frequency_mhz = 1e-6 * frequency[40]
setplot noise2
let input_uv = 1e6 * onoise_total / noise1.gain
let output_mv = 1e3 * onoise_total
let gain = noise1.gain
let low_nv = noise1.low_nv
let density_nv = noise1.density_nv
let frequency_mhz = noise1.frequency_mhz
echo "noise_gain = $&gain"
echo "noise_output_mv = $&output_mv"
echo "noise_input_uv = $&input_uv"
echo "noise_density_1mhz_nv = $&low_nv"
echo "noise_density_nv = $&density_nv"
echo "noise_density_mhz = $&frequency_mhz"
rusage time totiter
.endc

.end
