* standby: whole csar converter with enable low and the clock stopped
* ============================================================================
* standby.spice  standby power, input at 0 and at full scale
* ============================================================================
* The controller is its synthesised netlist of kit cells behind csar_power.
* Idle current comes from a transient, since a failed operating point would
* fall back to one without saying so. IIN steps from 0 to 1.02 uA halfway.

.include build/kit_cells.spice
.include spice/csar_dac.spice
.include build/csar_sar_gates.spice
.include spice/csar_adc.spice

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
Vdda     vdda       0 {vdd}
Vddd     vddd       0 {vddd}
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin PWL(0 0 100u 0 101u 1020n)
Cin      iin        0 1p
Rin      iin        0 10G
Vclock   clock_src  0 0
Rclock   clock_src  clk 1k
Venable  enable_src 0 0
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
* Under the project's reltol=1e-4 the run at fast did not finish in 30
* minutes of CPU once the bias and memory arrays became single instances
* with m, where the arrays took 21 s; these settings read the same power
* within 0.05 nW in 18 s (doc/design_notes.rst 4.6).
.options reltol=1e-3 vntol=1e-5

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd) v(iin)
tran 1u 200u 0 2u
meas tran zero_a avg i(vdda) from=60u to=100u
meas tran zero_d avg i(vddd) from=60u to=100u
meas tran full_a avg i(vdda) from=160u to=200u
meas tran full_d avg i(vddd) from=160u to=200u
meas tran pin_full_v avg v(iin) from=160u to=200u
let zero_nw  = -(zero_a * v(vdda)[0] + zero_d * v(vddd)[0]) * 1e9
let full_nw  = -(full_a * v(vdda)[0] + full_d * v(vddd)[0]) * 1e9
let power_nw = zero_nw
if full_nw gt zero_nw
  let power_nw = full_nw
end
* each supply's current into the circuit, worst of both inputs, in nA
let into_a = -zero_a
if -full_a lt into_a
  let into_a = -full_a
end
let into_d = -zero_d
if -full_d lt into_d
  let into_d = -full_d
end
let least_na = into_a * 1e9
if into_d lt into_a
  let least_na = into_d * 1e9
end
echo "power_nw = $&power_nw"
echo "zero_input_nw = $&zero_nw"
echo "full_input_nw = $&full_nw"
echo "least_supply_current_na = $&least_na"
echo "pin_at_full_scale_v = $&pin_full_v"
rusage time
.endc

.end
