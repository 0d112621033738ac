* sample_hold: held current of csar_memory through a full-scale conversion
* ============================================================================
* sample_hold.spice  held-current error over a 10 us hold
* ============================================================================
* The whole converter converts a full-scale input, so COMP makes its real
* excursions while the memory holds. The clock runs at 800 kHz here, so the
* hold from SAMPLE falling to the last reset of the frame lasts 10.6 us.
* tools/hold_error.py reads the memory device's current from the table.

.include build/kit_cells.spice
.include spice/csar_dac.spice
.include spice/csar_sar_cosim.spice
.include spice/csar_adc.spice
.model csar_sar_logic d_cosim simulation="$ROOT/build/csar_sar_bench.so" delay=200p

.param period = 1.25u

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
Vclock   clock_src  0 PULSE(0 {vddd} {period/2} 2n 2n {period/2-2n} {period})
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
* Run and table
* ----------------------------------------------------------------------------
* The converter starts from its operating point with EN high, so the bias
* is settled at t = 0; the table starts at 2 us and the first whole hold in
* it is read.
.control
set num_threads=1
save @n.xadc.xmemory.xmm.nsg13_lv_nmos[ids] v(xadc.xmemory.d) v(xadc.sample) v(xadc.rst) v(vddd)
tran 10n 45u 2u 50n
let ids    = @n.xadc.xmemory.xmm.nsg13_lv_nmos[ids]
let vd     = v(xadc.xmemory.d)
let sample = v(xadc.sample)
let rst    = v(xadc.rst)
set wr_singlescale
set wr_vecnames
wrdata sample_hold.txt ids vd sample rst vddd
.endc

.end
