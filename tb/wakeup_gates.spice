* wakeup_gates: reset release of the csar controller's gate netlist
* ============================================================================
* wakeup_gates.spice  reset release on the gate netlist
* ============================================================================
* The synthesised netlist of csar_sar runs on VDDL behind csar_power, all as
* transistors, from EN rising to four clocks after reset release. RSTN must
* rise only once VDDL is up, and DRDY must stay low. The 1024-clock count and
* the frame length run on the RTL and on this netlist in Icarus
* (tb/wakeup_count.sv), since ngspice takes about a minute of CPU for each
* clock here.

.include build/kit_cells.spice
.include build/csar_sar_gates.spice

.param period    = 0.5u
.param enable_at = 0.5u
.csparam period = 0.5u

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
Vsupply   vddd            0 {vddd}
Vclock    clock_source    0 PULSE(0 {vddd} {period/2} 2n 2n {period/2-2n} {period})
Rclock    clock_source    clk_pin 1k
Venable   enable_source   0 PULSE(0 {vddd} {enable_at} 2n 2n 1 2)
Renable   enable_source   en_pin 1k
Vdecision decision_source 0 PULSE(0 {vddd} {period} 2n 2n {period-2n} {3*period})
Rdecision decision_source dec 1k

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Pin buffers as in csar_adc, and the DAC drivers' inputs as 5 fF on B and
* BN. Without them, once csar_power no longer clamped B and BN, the run
* stopped at the fourth clock edge with a time step too small on CLK.
Xbuffer_clk clk clk_pin vddd 0 sg13g2_buf_1
Xbuffer_en  en  en_pin  vddd 0 sg13g2_buf_1
Cb7   b_l7  0 5f
Cb6   b_l6  0 5f
Cb5   b_l5  0 5f
Cb4   b_l4  0 5f
Cb3   b_l3  0 5f
Cb2   b_l2  0 5f
Cb1   b_l1  0 5f
Cb0   b_l0  0 5f
Cbn7  bn_l7 0 5f
Cbn6  bn_l6 0 5f
Cbn5  bn_l5 0 5f
Cbn4  bn_l4 0 5f
Cbn3  bn_l3 0 5f
Cbn2  bn_l2 0 5f
Cbn1  bn_l1 0 5f
Cbn0  bn_l0 0 5f

Xpower vddd 0 en clk vddl rstn
+ sample_l conv_l rst_l
+ dout_l7 dout_l6 dout_l5 dout_l4 dout_l3 dout_l2 dout_l1 dout_l0 drdy_l
+ sample conv rst
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy
+ csar_power
Xcontroller clk rstn dec
+ sample_l conv_l rst_l b_l7 b_l6 b_l5 b_l4 b_l3 b_l2 b_l1 b_l0
+ bn_l7 bn_l6 bn_l5 bn_l4 bn_l3 bn_l2 bn_l1 bn_l0
+ dout_l7 dout_l6 dout_l5 dout_l4 dout_l3 dout_l2 dout_l1 dout_l0 drdy_l
+ vddl 0
+ csar_sar

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------
* The kit's flip-flops on a fed supply stop ngspice with a step too small at
* clock edges under the default charge tolerances; tighter ones run. The
* clock runs at 2 MHz, the converter's fastest, since the sequence is
* counted in clocks.
.options abstol=1e-13 chgtol=1e-16 pivrel=0.1

.control
set num_threads=1
save v(vddd) v(vddl) v(rstn) v(sample) v(drdy)
tran 10n 3.5u 0 50n
let half = 0.5 * v(vddd)[0]
let up   = 0.9 * v(vddd)[0]
meas tran vddl_up     when v(vddl)=$&up rise=1
meas tran release     when v(rstn)=$&half rise=1
meas tran drdy_peak   max v(drdy) from=$&release to=3.5u
let release_early   = release lt vddl_up
let drdy_early      = drdy_peak gt half
let release_delay_clocks = (release - vddl_up) / period
echo "release_before_supply = $&release_early"
echo "release_delay_clocks = $&release_delay_clocks"
echo "drdy_before_wakeup = $&drdy_early"
rusage time
.endc

.end
