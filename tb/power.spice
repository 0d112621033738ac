* power: whole csar converter at 100 kS/s, full-scale input, logic as transistors
* ============================================================================
* power.spice  supply power at full-scale input
* ============================================================================
* The controller is its synthesised netlist of kit cells behind csar_power.
* The converter starts in standby, EN rises at 2 us and the clock starts
* once the bias has settled. Power is averaged over the first whole frame,
* since the gate netlist costs about half a minute of CPU for each clock.
* That frame starts at the clock edge that releases reset: the controller
* waits in reset in cycle 0, so cycles 1 to 9 follow at once and the frame
* ends at the first rise of SAMPLE.

.include build/kit_cells.spice
.include spice/csar_dac.spice
.include build/csar_sar_gates.spice
.include spice/csar_adc.spice

.param    period    = 1u
.param    enable_at = 2u
.param    clock_at  = 250u
.csparam  period    = 1u
.csparam  clock_at  = 250u

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* Ideal sources behind 10 Ohm with 100 pF of decoupling. With the source on
* the supply node, the standby transient stops on its branch current before
* EN rises. Averaged over a frame the decoupling adds nothing.
Vdda     vdda_source 0    {vdd}
Rdda     vdda_source vdda 10
Cdda     vdda       0    100p
Vddd     vddd_source 0    {vddd}
Rddd     vddd_source vddd 10
Cddd     vddd       0    100p
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin 1020n
Cin      iin        0 1p
Rin      iin        0 10G
Vclock   clock_src  0 PULSE(0 {vddd} {clock_at+period/2} 2n 2n {period/2-2n} {period})
Rclock   clock_src  clk 1k
Venable  enable_src 0 PWL(0 0 {enable_at} 0 {enable_at+2n} {vddd})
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
* clock edges under the default charge tolerance; tighter ones run (design
* notes, Section 4.2). reltol=1e-3 as in the convert benches.
.options reltol=1e-3 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda_source) v(vddd_source) v(vdda) v(vddd) v(dout7) v(dout0) v(xadc.sample) v(xadc.vbp)
let frame = 10 * period

* bias up before the clock starts
let clock_on = clock_at
stop when time > $&clock_on
tran 20n 1 0 50n
let bias_on_mv = (v(vdda)[length(time) - 1] - v(xadc.vbp)[length(time) - 1]) * 1000
echo "bias_on_mv = $&bias_on_mv"

* the first whole frame, which ends at the first rise of SAMPLE, two
* synchroniser clocks and nine cycles after the clock starts; the result
* is read in the next cycle
let probe = clock_at + 12.6 * period
delete all
stop when time > $&probe
resume
let half = 0.5 * v(vddd)[0]
meas tran edge0 when v(xadc.sample)=$&half rise=1 from=$&clock_on
let start = edge0 - frame
let end = edge0
let read = edge0 + 0.5 * period
meas tran current_a avg i(vdda) from=$&start to=$&end
meas tran current_d avg i(vddd) from=$&start to=$&end
meas tran code_msb  find v(dout7) at=$&read
meas tran code_lsb  find v(dout0) at=$&read
let power_uw = -(current_a * v(vdda_source)[0] + current_d * v(vddd_source)[0]) * 1e6
let analog_uw = -current_a * v(vdda_source)[0] * 1e6
let logic_uw  = -current_d * v(vddd_source)[0] * 1e6
echo "power_uw = $&power_uw"
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "dout7_v = $&code_msb"
echo "dout0_v = $&code_lsb"
rusage time
.endc

.end
