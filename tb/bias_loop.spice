csar bias_loop  gate-line helper loop gain of csar_bias
* ============================================================================
* bias_loop.spice  loop gain and phase margin of the gate-line helper
* ============================================================================
* The loop runs from the reference node REF inside csar_bias through the
* helper to VBP, and back through the reference units to REF. Both nodes
* lie on the loop and nothing else couples them, so two closed-loop runs give
* the return ratio without a break. A current into REF alone gives
* H1 = v(vbp) / v(ref), a current into VBP alone gives H2 = v(ref) / v(vbp),
* and the loop gain is T = -H1 * H2. The DAC at full scale and both memory
* J loads hang on VBP and VBPC.

.include spice/csar_dac.spice

* defaults for a run by hand, overridden by the corner's own
.param vdd=1.2 vddd=1.2

* At reltol=1e-4 the operating point at the fast corner never settles to the
* default vntol of 1 uV. 10 uV is still below what reltol asks of any node
* above 0.1 V.
.option vntol=1e-5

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
VLOW   low_s  0      0
RLOW   low_s  low_a  1k
XLOW   low    low_a  vddd   0   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bias and DAC
* ----------------------------------------------------------------------------
XBIAS  iunit high vbp vbpc vbpcd vbn vbnc vdda 0 csar_bias
XDAC   vbp vbpcd high high high high high high high high low low low low low low low low
+      high high comp dump snode vdda 0 csar_dac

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
* Injection
* ----------------------------------------------------------------------------
* ac magnitudes are set in the control block, one node at a time
IREF   0      xbias.ref  dc 0 ac 1
IVBP   0      vbp        dc 0 ac 0

.control
set num_threads=1
op
ac dec 40 1 100meg
alter iref acmag = 0
alter ivbp acmag = 1
ac dec 40 1 100meg

* return ratio in the second plot, with ac1 holding the first run
let forward = ac1.v(vbp) / ac1.v(xbias.ref)
let backward = v(xbias.ref) / v(vbp)
let loop = -1 * forward * backward
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
if dc_gain_db < 0
  echo "Error: loop gain below 0 dB at the lowest frequency, no crossing to measure"
else
  meas ac unity_gain_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_deg at=unity_gain_hz
  let phase_margin_deg = 180 + phase_at_unity
  print dc_gain_db unity_gain_hz phase_margin_deg
end
rusage time
.endc

.end
