csar dac_sweep  DC code sweep of csar_dac with csar_bias
* ============================================================================
* dac_sweep.spice  DAC current into COMP at all 256 codes
* ============================================================================
* A DC sweep of the code, each point starting from the last, writes
* dac_sweep.txt (sweep step, code, COMP current in nA) for tools/linearity.py,
* which prints dnl_lsb and inl_lsb. COMP is held at the comparator's trip
* voltage and DUMP beside it, as in the converter.

.include spice/csar_dac.spice

* defaults for a run by hand, overridden by the corner's own
.param vdd=1.2 vddd=1.2

* At reltol=1e-4 the operating point at the fast corner never settles to the
* default vntol of 1 uV. 10 uV is still below what reltol asks of any node
* above 0.1 V.
.option vntol=1e-5

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda   0      {vdd}
VDDD   vddd   0      {vddd}
VDDT   vddt   0      {vdd}
VSNODE snode  0      0.5

* ----------------------------------------------------------------------------
* COMP at the comparator's trip voltage
* ----------------------------------------------------------------------------
* A copy of the comparator's first stage in reset, on its own supply so that
* supply_na stays the DAC's: MP1 with its input on its drain
* and eight 32 nA loads on VBN. COMP follows its voltage through an ideal
* buffer, and VCOMP reads the DAC current into COMP.
XTP    trip   trip   vddt   vddt   sg13_lv_pmos w=0.5u l=0.5u
XTN1   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
XTN2   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
XTN3   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
XTN4   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
XTN5   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
XTN6   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
XTN7   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
XTN8   trip   vbn    0      0      sg13_lv_nmos w=1u l=4u
ECOMP  comp_e 0      trip   0      1
VCOMP  comp   comp_e 0

* ----------------------------------------------------------------------------
* DUMP at the trip voltage
* ----------------------------------------------------------------------------
* The comparator's holder keeps DUMP within a few tens of mV of the trip
* voltage in the converter (the dump_hold bench), so the sweep holds it
* there through a second ideal buffer.
EDUMP  dump   0      trip   0      1

* ----------------------------------------------------------------------------
* Unit current of 4 nA with 1 pF and 1 TOhm
* ----------------------------------------------------------------------------
IUNIT  0      iunit  4n
CUNIT  iunit  0      1p
RUNIT  iunit  0      1T

* ----------------------------------------------------------------------------
* Enable and CONV through 1 kOhm into kit buffers
* ----------------------------------------------------------------------------
VEN    en_s   0      {vddd}
REN    en_s   en_a   1k
XEN    en     en_a   vddd   0   sg13g2_buf_1
VCONV  conv_s 0      {vddd}
RCONV  conv_s conv_a 1k
XCONV  conv   conv_a vddd   0   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* The sweep steps through the codes in Gray order, so that each step moves
* one switch pair, and takes a half step between codes in which the moving
* pair has both sides on. A pair that swapped sides in one DC step sent
* Newton to NaN and back to gmin stepping at most steps while DUMP sat on a
* sink; made before broken, no step needs it. Only the
* whole steps are kept. B and BN come through 1 kOhm without kit buffers. A
* buffer that flips in one DC step stops Newton at nearly every step once
* mismatch is on, and at DC a buffer is only a 0 or VDDD level behind about
* 1 kOhm. CODE is the code as a voltage, valid at whole steps.
.func graybit(s, w) = floor(s / w + 1e-3) + floor(s / (2 * w) + 1e-3)
+                     - 2 * floor((floor(s / w + 1e-3) + floor(s / (2 * w) + 1e-3)) / 2 + 1e-3)

VSTEP  step   0      0
BB7    b7_s   0      V = {vddd} * max(graybit(V(step), 128), graybit(V(step) + 0.5, 128))
RB7    b7_s   b7     1k
BB6    b6_s   0      V = {vddd} * max(graybit(V(step), 64), graybit(V(step) + 0.5, 64))
RB6    b6_s   b6     1k
BB5    b5_s   0      V = {vddd} * max(graybit(V(step), 32), graybit(V(step) + 0.5, 32))
RB5    b5_s   b5     1k
BB4    b4_s   0      V = {vddd} * max(graybit(V(step), 16), graybit(V(step) + 0.5, 16))
RB4    b4_s   b4     1k
BB3    b3_s   0      V = {vddd} * max(graybit(V(step), 8), graybit(V(step) + 0.5, 8))
RB3    b3_s   b3     1k
BB2    b2_s   0      V = {vddd} * max(graybit(V(step), 4), graybit(V(step) + 0.5, 4))
RB2    b2_s   b2     1k
BB1    b1_s   0      V = {vddd} * max(graybit(V(step), 2), graybit(V(step) + 0.5, 2))
RB1    b1_s   b1     1k
BB0    b0_s   0      V = {vddd} * max(graybit(V(step), 1), graybit(V(step) + 0.5, 1))
RB0    b0_s   b0     1k
BBN7   bn7_s  0      V = {vddd} * max(1 - graybit(V(step), 128), 1 - graybit(V(step) + 0.5, 128))
RBN7   bn7_s  bn7    1k
BBN6   bn6_s  0      V = {vddd} * max(1 - graybit(V(step), 64), 1 - graybit(V(step) + 0.5, 64))
RBN6   bn6_s  bn6    1k
BBN5   bn5_s  0      V = {vddd} * max(1 - graybit(V(step), 32), 1 - graybit(V(step) + 0.5, 32))
RBN5   bn5_s  bn5    1k
BBN4   bn4_s  0      V = {vddd} * max(1 - graybit(V(step), 16), 1 - graybit(V(step) + 0.5, 16))
RBN4   bn4_s  bn4    1k
BBN3   bn3_s  0      V = {vddd} * max(1 - graybit(V(step), 8), 1 - graybit(V(step) + 0.5, 8))
RBN3   bn3_s  bn3    1k
BBN2   bn2_s  0      V = {vddd} * max(1 - graybit(V(step), 4), 1 - graybit(V(step) + 0.5, 4))
RBN2   bn2_s  bn2    1k
BBN1   bn1_s  0      V = {vddd} * max(1 - graybit(V(step), 2), 1 - graybit(V(step) + 0.5, 2))
RBN1   bn1_s  bn1    1k
BBN0   bn0_s  0      V = {vddd} * max(1 - graybit(V(step), 1), 1 - graybit(V(step) + 0.5, 1))
RBN0   bn0_s  bn0    1k
BCODE  code   0      V = (128 * V(b7_s) + 64 * V(b6_s) + 32 * V(b5_s) + 16 * V(b4_s)
+      + 8 * V(b3_s) + 4 * V(b2_s) + 2 * V(b1_s) + V(b0_s)) / {vddd}

* ----------------------------------------------------------------------------
* Bias and DAC
* ----------------------------------------------------------------------------
* The DAC's gate line, its drivers' on level and the trip replica's VBN come
* from ideal sources set to the bias's own operating point, and the bias is
* then switched off for the sweep. The DAC draws no gate current at DC, so
* the lines are the same, but with the helper loop in the matrix Newton
* failed at some code steps and each such step ran a whole gmin-stepping
* start, five sixths of the sweep's time. doc/design_notes.rst 4.7 compares the two.
VBIASEN bias_en 0      {vddd}
XBIAS   iunit bias_en vbp_bias vbpc_bias vbpcd_bias vbn_bias vbnc vdda 0 csar_bias
VLINEP  vbp    0      0
VLINEPD vbpcd  0      0
VLINEN  vbn    0      0

XDAC   vbp vbpcd b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+      conv en comp dump snode vdda 0 csar_dac

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.control
set num_threads=1

* bias lines from the bias's operating point, then the bias off
op
let line_p  = v(vbp_bias)
let line_pd = v(vbpcd_bias)
let line_n  = v(vbn_bias)
alter vlinep  dc = line_p
alter vlinepd dc = line_pd
alter vlinen  dc = line_n
alter vbiasen dc = 0

dc vstep 0 255 0.5
let icomp_all = i(vcomp) * 1e9

* whole steps only
let steps = 256
let sweep_step = vector(steps)
let sweep_code = vector(steps)
let sweep_icomp = vector(steps)
let index = 0
while index < steps
  let sweep_step[index] = v(step)[2 * index]
  let sweep_code[index] = v(code)[2 * index]
  let sweep_icomp[index] = icomp_all[2 * index]
  let index = index + 1
end
setscale sweep_step
set wr_singlescale
wrdata dac_sweep.txt sweep_code sweep_icomp

* full scale, at Gray step 170, point 340 of the whole sweep
let last = 340
if abs(v(code)[last] - 255) > 0.01
  echo "Error: step 170 is not code 255"
end
let full_scale_na = icomp_all[last]
let gain_error_pct = 100 * (full_scale_na / (255 * 4) - 1)
let vbp_v = v(vbp)[last]
let vbpcd_v = v(vbpcd)[last]
let vbn_v = v(vbn)[last]
let drop7_v = v(vdda)[last] - v(xdac.bl7)[last]
let drop0_v = v(vdda)[last] - v(xdac.bl0)[last]
let supply_na = -i(vdda)[last] * 1e9
let comp_v = v(comp)[last]
let dump_full_v = v(dump)[last]
let dump_zero_v = v(dump)[0]
print full_scale_na gain_error_pct vbp_v vbpcd_v vbn_v drop7_v drop0_v supply_na
print comp_v dump_full_v dump_zero_v

* half unit into SNODE, CONV low against high at code 0
let snode_high_na = i(vsnode)[0] * 1e9
set snode_high = "$&snode_high_na"
alter vconv dc = 0
op
let half_unit_na = i(vsnode) * 1e9 - $snode_high
print half_unit_na
rusage time
.endc

.end
