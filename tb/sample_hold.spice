* sample_hold: held current of csar_memory through a full-scale conversion
* ============================================================================
* sample_hold.spice  held-current error over a 10 us hold
* ============================================================================
* The whole converter converts a full-scale input, so COMP makes its real
* excursions and the DAC switches as in every conversion while the memory
* holds. The clock runs at 800 kHz here, so the hold from SAMPLE falling to
* the last reset of the frame lasts 10.6 us. The converter starts in
* standby, EN rises at 2 us and the clock starts once the bias has settled.
* The controller waits in reset in cycle 0, so the first frame runs from
* the clock edge that releases reset and the second starts with SAMPLE
* rising 11.5 clocks after the clock starts. The table covers that second
* frame alone. The metered top level gives the current that the memory's
* output sinks from COMP and the half unit into SNODE; a meter at the pin
* gives the input. tools/hold_error.py reads these, and the memory device's
* drain and saturation voltage.

.include build/kit_cells.spice
.include spice/csar_dac.spice
.include spice/csar_sar_cosim.spice
.include build/csar_adc_metered.spice
.model csar_sar_logic d_cosim simulation="$ROOT/build/csar_sar_bench.so" delay=200p

* vntol as in the convert benches (design notes, Section 4.5). Under their
* reltol=1e-3 this deck stopped at the first falling clock edge at fast
* (Section 7.3).
.options reltol=1e-4 vntol=1e-5

.param    period    = 1.25u
.param    enable_at = 2u
.param    clock_at  = 250u
.csparam  period    = 1.25u
.csparam  clock_at  = 250u

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* Supplies behind 10 Ohm with 100 pF, as in the convert benches
Idda     0          vdda {vdd/10}
Rdda     vdda       0    10
Cdda     vdda       0    100p
Iddd     0          vddd {vddd/10}
Rddd     vddd       0    10
Cddd     vddd       0    100p
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin_source 1020n
Cin      iin_source 0 1p
Rin      iin_source 0 10G
Vmeter_in iin_source iin 0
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
* Run and table
* ----------------------------------------------------------------------------
* The table runs from half a clock before the second frame to just past
* its last reset, so it holds one whole hold with the SAMPLE edges on
* either side.
.control
set num_threads=1
save @n.xadc.xmemory.xmm.nsg13_lv_nmos[vdss] v(xadc.xmemory.d) v(xadc.sample) v(xadc.rst)
+ v(vddd) v(vdda) v(xadc.vbp) i(v.xadc.vmeter_memory) i(v.xadc.vmeter_half) i(vmeter_in)
let table_at = clock_at + 11 * period
let stop_at  = clock_at + 22 * period
tran 10n $&stop_at $&table_at 50n

* bias up while it converts, read as the gate line's drop below VDDA
let bias_on_mv = (v(vdda)[0] - v(xadc.vbp)[0]) * 1000
echo "bias_on_mv = $&bias_on_mv"

let held   = i(v.xadc.vmeter_memory)
let pin    = i(vmeter_in)
let half   = -1 * i(v.xadc.vmeter_half)
let vdsat  = @n.xadc.xmemory.xmm.nsg13_lv_nmos[vdss]
let vd     = v(xadc.xmemory.d)
let sample = v(xadc.sample)
let rst    = v(xadc.rst)
set wr_singlescale
set wr_vecnames
wrdata sample_hold.txt held pin half vd vdsat sample rst vddd
rusage time
.endc

.end
