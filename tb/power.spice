* power: whole csar converter at 100 kS/s, full-scale input, logic as transistors
* ============================================================================
* power.spice  supply power at full-scale input
* ============================================================================
* The controller is its synthesised netlist of kit cells behind csar_power.
* The converter starts from its operating point with EN high, so the bias
* is settled at t = 0, and power is averaged over one whole frame, since
* the gate netlist runs at about three minutes of CPU for each microsecond.

.include build/kit_cells.spice
.include spice/csar_dac.spice
.include build/csar_sar_gates.spice
.include spice/csar_adc.spice

.param period = 1u

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
Vdda     vdda       0 {vdd}
Vddd     vddd       0 {vddd}
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin 1020n
Cin      iin        0 1p
Rin      iin        0 10G
Vclock   clock_src  0 PULSE(0 {vddd} 0.5u 2n 2n {period/2-2n} {period})
Rclock   clock_src  clk 1k
Venable  enable_src 0 {vddd}
Renable  enable_src en 1k

* ----------------------------------------------------------------------------
* Converter and its loads
* ----------------------------------------------------------------------------
Xadc vdda vddd 0 iin iunit en clk dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy csar_adc
Cdout7   dout7      0 20f
Cdout6   dout6      0 20f
Cdout5   dout5      0 20f
Cdout4   dout4      0 20f
Cdout3   dout3      0 20f
Cdout2   dout2      0 20f
Cdout1   dout1      0 20f
Cdout0   dout0      0 20f
Cdrdy    drdy       0 20f

* ----------------------------------------------------------------------------
* Run and measurement
* ----------------------------------------------------------------------------
* The kit's flip-flops on a fed supply stop ngspice with a step too small at
* clock edges under the default charge tolerance; a tighter one runs.
.options abstol=1e-14 chgtol=1e-17 pivrel=0.1

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd) v(dout7) v(dout0)
tran 20n 15u 0 50n
meas tran current_a avg i(vdda) from=5u to=15u
meas tran current_d avg i(vddd) from=5u to=15u
meas tran code_msb  find v(dout7) at=14.9u
meas tran code_lsb  find v(dout0) at=14.9u
let power_uw = -(current_a * v(vdda)[0] + current_d * v(vddd)[0]) * 1e6
let analog_uw = -current_a * v(vdda)[0] * 1e6
let logic_uw  = -current_d * v(vddd)[0] * 1e6
echo "power_uw = $&power_uw"
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "dout7_v = $&code_msb"
echo "dout0_v = $&code_lsb"
.endc

.end
