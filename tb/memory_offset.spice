* memory_offset: held-current offset of csar_memory at zero and full-scale input
* ============================================================================
* memory_offset.spice  held current against IIN + 2 nA, mismatch samples
* ============================================================================
* Bias and memory start from standby, EN rises at 2 us, and the frames start
* once the bias has settled. Three frames of 10 us sample 0, 1020 nA and 0
* again (the last right after full scale). COMP is held at the comparator's
* trip voltage, about VDDA - 0.41 V, and the DAC's half unit is an ideal
* 2 nA into SNODE while CONV is low. The held current is the current into
* OUT; tools/memory_offset.py reads it 1 us after CONV rises and again at the
* end of the hold against IIN + 2 nA, and prints offset_lsb.

.include build/kit_cells.spice

.param   frames_at = 200u
.csparam frames_at = 200u
.param   vtrip     = {vdd - 0.41}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
Vdda     vdda       0 {vdd}
Vddd     vddd       0 {vddd}
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin PWL(0 0 {frames_at+10u} 0 {frames_at+10.002u} 1020n
+                        {frames_at+20u} 1020n {frames_at+20.002u} 0)
Cin      iin        0 1p
Rin      iin        0 10G
Vcomp    comp       0 {vtrip}

* half unit while CONV is low, off during each hold
Ihalf    0          snode PWL(0 2n {frames_at+2u} 2n {frames_at+2.002u} 0
+                        {frames_at+10u} 0 {frames_at+10.002u} 2n {frames_at+12u} 2n {frames_at+12.002u} 0
+                        {frames_at+20u} 0 {frames_at+20.002u} 2n {frames_at+22u} 2n {frames_at+22.002u} 0)

* ----------------------------------------------------------------------------
* Logic through 1 kOhm into kit buffers
* ----------------------------------------------------------------------------
* SAMPLE high for 1.5 us from each frame edge, CONV high from 2 us to 10 us
Venable  enable_src 0 PWL(0 0 2u 0 2.002u {vddd})
Vsample  sample_src 0 PULSE(0 {vddd} {frames_at} 2n 2n 1.498u 10u 3)
Vconv    conv_src   0 PULSE(0 {vddd} {frames_at+2u} 2n 2n 7.996u 10u 3)
Renable  enable_src en_a     1k
Rsample  sample_src sample_a 1k
Rconv    conv_src   conv_a   1k
Xenable  en         en_a     vddd 0 sg13g2_buf_1
Xsample  sample     sample_a vddd 0 sg13g2_buf_1
Xconv    conv       conv_a   vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bias, memory and wire loads
* ----------------------------------------------------------------------------
Xbias    iunit en vbp vbpc vbpcd vbn vbnc vdda 0 csar_bias
Xmemory  iin snode comp en sample conv vbp vbpc vbnc vdda 0 csar_memory
Csnode   snode 0 30f
Cwire    vbnc  0 20f

* ----------------------------------------------------------------------------
* Run and table
* ----------------------------------------------------------------------------
* The table starts 1 us before the first frame; tools/memory_offset.py
* reads it. A maximum step of 100 ns read the offset within 0.01 nA of a
* 20 ns one at tt, at a third of the CPU time (doc/design_notes.rst 4.6).
.control
set num_threads=1
save i(vcomp) @iin[current] v(conv) v(vddd) v(vbp) v(vdda)
let table_at = frames_at - 1u
let stop_at  = frames_at + 30u
tran 20n $&stop_at $&table_at 100n

* bias up before the first frame, read as VBP's drop below VDDA
let bias_on_mv = (v(vdda)[0] - v(vbp)[0]) * 1000
echo "bias_on_mv = $&bias_on_mv"

let held = -i(vcomp)
let iin  = @iin[current]
let conv = v(conv)
set wr_singlescale
set wr_vecnames
wrdata memory_offset.txt held iin conv vddd
.endc

.end
