csar bias_startup  start-up of csar_bias with the DAC and both J loads
* ============================================================================
* bias_startup.spice  output currents after enable
* ============================================================================
* EN is high for the operating point, low from 10 us to 40 us, and rises
* again at 40 us for 2 ms. Writes bias_startup.txt (time, EN, the DAC current
* into COMP and both J currents) for tools/settling.py, which prints
* settle_us from the last rising edge of EN.
* The standby state has no operating point that ngspice finds, and a long
* standby stops it with timestep too small, since most nodes then hang on
* leakage alone. 30 us of standby already pulls VBP and VBPC to VDDA and
* discharges REF, which is the state that start-up begins from.

.include spice/csar_dac.spice

* defaults for a run by hand, overridden by the corner's own
.param vdd=1.2 vddd=1.2

* ----------------------------------------------------------------------------
* Supplies and held nodes
* ----------------------------------------------------------------------------
VDDA   vdda   0      {vdd}
VDDD   vddd   0      {vddd}
VCOMP  comp   0      0.5
VDUMP  dump   0      0.5
VSNODE snode  0      0.5
VJA    ja     0      0.45
VJB    jb     0      0.45

* ----------------------------------------------------------------------------
* Unit current of 4 nA with 1 pF and 1 TOhm
* ----------------------------------------------------------------------------
IUNIT  0      iunit  4n
CUNIT  iunit  0      1p
RUNIT  iunit  0      1T

* ----------------------------------------------------------------------------
* Logic inputs through 1 kOhm into kit buffers, DAC at full scale
* ----------------------------------------------------------------------------
VHIGH  high_s 0      {vddd}
RHIGH  high_s high_a 1k
XHIGH  high   high_a vddd   0   sg13g2_buf_1
VEN    en_s   0      pwl(0 {vddd} 10u {vddd} 10.002u 0 40u 0 40.002u {vddd})
REN    en_s   en_a   1k
XEN    en     en_a   vddd   0   sg13g2_buf_1
VLOW   low_s  0      0
RLOW   low_s  low_a  1k
XLOW   low    low_a  vddd   0   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bias and DAC
* ----------------------------------------------------------------------------
XBIAS  iunit en vbp vbpc vbpcd vbn vbnc vdda 0 csar_bias
XDAC   vbp vbpcd high high high high high high high high low low low low low low low low
+      high en comp dump snode vdda 0 csar_dac

* ----------------------------------------------------------------------------
* Memory J loads of 64 units each, cascoded
* ----------------------------------------------------------------------------
.subckt jload vbp vbpc drain vdda
XJ0  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ1  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ2  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ3  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ4  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ5  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ6  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ7  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ8  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ9  line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ10 line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ11 line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ12 line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ13 line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ14 line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJ15 line vbp vdda vdda sg13_lv_pmos w=6u l=16u
XJC  drain vbpc line vdda sg13_lv_pmos w=2u l=0.5u
.ends jload
XJA    vbp vbpc ja vdda jload
XJB    vbp vbpc jb vdda jload

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The kit's models stop with timestep too small under trapezoidal
* integration. reltol=1e-4 resolves the nA currents to the 0.2% band, where
* the default 1e-3 leaves errors of a few mV on VBP. At reltol=1e-4 the
* operating point at the fast corner never settles to the default vntol of
* 1 uV, and 10 uV is still below what reltol asks of any node above 0.1 V.
.option method=gear reltol=1e-4 vntol=1e-5
.tran 0.2u 2.04m

.control
set num_threads=1
run
let dac = i(vcomp)
let ja = i(vja)
let jb = i(vjb)
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt v(en) dac ja jb
let last = length(dac) - 1
let dac_final_na = dac[last] * 1e9
let ja_final_na = ja[last] * 1e9
let jb_final_na = jb[last] * 1e9
print dac_final_na ja_final_na jb_final_na
rusage time
.endc

.end
