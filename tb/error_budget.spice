csar error_budget  systematic error sources by block, from device currents
* ============================================================================
* error_budget.spice  systematic error sources by block, one corner
* ============================================================================
* Bias, memory and DAC start from their operating point with EN high, and
* frames of 10 us follow from 5 us. Three frames at zero input bring the
* gate lines to the ripple that the frames leave on them, and the table
* then holds four frames with inputs of 0, 0, 1020 nA and 0. The DAC stays
* at code 255 on its own COMP source, so its full-scale current is read
* apart from the held current at the memory's output. Both sources follow a
* copy of the comparator's first stage in reset. DUMP is held at the same
* trip voltage, where the comparator's holder keeps it, through a sense
* source, which carries the half unit while CONV is high.
* tools/error_budget.py reads the table and prints each source in LSB.
*
* The start is not from standby as in the other benches. From standby with
* the extracted DAC, the transient stopped on the sense sources' branch
* currents within 100 ns at tt, and with abstol=1e-11 it ran 12 us in 100 s
* of CPU. After 185 us the bias would also be settled only to 0.2% at the
* slow corner, half an LSB at full scale. With six frames before the table
* instead of three, the figures at tt moved by 0.005 LSB or less.

.include build/kit_cells.spice
.include spice/csar_dac.spice

* defaults for a run by hand, overridden by the corner's own
.param vdd=1.2 vddd=1.2

* At reltol=1e-4 the operating point at the fast corner never settles to the
* default vntol of 1 uV (the bias and DAC design notes, Section 7).
.option vntol=1e-5

.param   frames_at        = 5u
.param   warmup           = 3
.param   table_frame_at   = {frames_at + warmup * 10u}
.param   input_resistance = 10G
.csparam table_frame_at   = {frames_at + warmup * 10u}
.csparam input_resistance = 10G

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
Vdda     vdda       0      {vdd}
Vddd     vddd       0      {vddd}
Vddt     vddt       0      {vdd}
Iunit    0          iunit  4n
Cunit    iunit      0      1p
Runit    iunit      0      1T
Iin      0          iin    PWL(0 0 {table_frame_at+20u} 0 {table_frame_at+20.002u} 1020n
+                              {table_frame_at+30u} 1020n {table_frame_at+30.002u} 0)
Cin      iin        0      1p
Rin      iin        0      {input_resistance}

* ----------------------------------------------------------------------------
* COMP at the comparator's trip voltage
* ----------------------------------------------------------------------------
* The comparator's first stage in reset, on its own supply: MP1 with its
* input on its drain and eight 32 nA loads on VBN, as in dac_sweep. The DAC's
* port and the memory's output follow it through an ideal buffer, each with
* a sense source.
XTP      trip       trip   vddt   vddt  sg13_lv_pmos w=0.5u l=0.5u
XTN1     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
XTN2     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
XTN3     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
XTN4     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
XTN5     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
XTN6     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
XTN7     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
XTN8     trip       vbn    0      0     sg13_lv_nmos w=1u l=4u
Etrip    comp       0      trip   0     1
Vdac_comp    comp   comp_dac    0
Vmemory_out  comp   comp_memory 0

* DUMP at the trip voltage
Vdump    dump       dump_sink   0
Edump    dump_sink  0      trip   0     1

* ----------------------------------------------------------------------------
* Logic through 1 kOhm into kit buffers
* ----------------------------------------------------------------------------
* SAMPLE high until 1.5 us into each frame, CONV high from 2 us to 10 us.
* SAMPLE is high at the operating point too, as while the wake latch holds
* the gate switch closed after standby. With the gate switch open there, J
* drives SNODE to VDDA, and the first sample moves VBP and VBPC for tens of
* microseconds (the design notes, Section 2.12). The code is static, so one
* buffer drives all B pins and one all BN pins.
Venable  enable_src 0      {vddd}
Vsample  sample_src 0      PULSE({vddd} 0 {frames_at+1.5u} 2n 2n 8.498u 10u {warmup+4})
Vconv    conv_src   0      PULSE(0 {vddd} {frames_at+2u} 2n 2n 7.996u 10u {warmup+4})
Vbits    bits_src   0      {vddd}
Vbitsn   bitsn_src  0      0
Renable  enable_src en_a     1k
Rsample  sample_src sample_a 1k
Rconv    conv_src   conv_a   1k
Rbits    bits_src   bits_a   1k
Rbitsn   bitsn_src  bitsn_a  1k
Xenable  en         en_a     vddd 0 sg13g2_buf_1
Xsample  sample     sample_a vddd 0 sg13g2_buf_1
Xconv    conv       conv_a   vddd 0 sg13g2_buf_1
Xbits    bits       bits_a   vddd 0 sg13g2_buf_1
Xbitsn   bitsn      bitsn_a  vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bias, memory, DAC and wire loads
* ----------------------------------------------------------------------------
Xbias    iunit en vbp vbpc vbpcd vbn vbnc vdda 0 csar_bias
Xmemory  iin snode comp_memory en sample conv vbp vbpc vbnc vdda 0 csar_memory
Xdac     vbp vbpcd bits bits bits bits bits bits bits bits
+        bitsn bitsn bitsn bitsn bitsn bitsn bitsn bitsn
+        conv en comp_dac dump snode vdda 0 csar_dac
Cwire_vbn    vbn   0 20f
Cwire_vbnc   vbnc  0 20f

* ----------------------------------------------------------------------------
* Run and table
* ----------------------------------------------------------------------------
* The table starts 1 us before the first frame. Columns: held current out of
* OUT, source and lost input current, DAC current into COMP, DUMP current,
* the current into the bias's input diode, CONV, SAMPLE and VDDD.
.control
set num_threads=1
save i(vmemory_out) i(vdac_comp) i(vdump) @iin[current] v(iin) v(iunit)
+    @n.xbias.xmt0.nsg13_lv_nmos[ids] @n.xbias.xmpc.nsg13_lv_pmos[ids]
+    v(conv) v(sample) v(vddd) v(vdda) v(vbp) v(comp)
let table_at = table_frame_at - 1u
let stop_at  = table_frame_at + 40u
tran 20n $&stop_at $&table_at 20n

* the loss first, since the vector iin would then stand for v(iin)
let loss      = v(iin) / input_resistance
let held      = i(vmemory_out)
let iin       = @iin[current]
let dac       = -i(vdac_comp)
let dump      = i(vdump)
let reach     = @n.xbias.xmt0.nsg13_lv_nmos[ids]
let reference = abs(@n.xbias.xmpc.nsg13_lv_pmos[ids]) / 16
let conv      = v(conv)
let sample    = v(sample)

* raw figures at the end of the last hold, 0.5 us before CONV falls
let read_at = table_frame_at + 39.5u
let index   = 0
while time[index] lt read_at
  let index = index + 1
end
let bias_on_mv        = (v(vdda)[0] - v(vbp)[0]) * 1000
let trip_v            = v(comp)[index]
let iunit_v           = v(iunit)[index]
let dac_full_scale_na = dac[index] * 1e9
let half_unit_na      = dump[index] * 1e9
let iunit_reach_na    = reach[index] * 1e9
let reference_unit_na = reference[index] * 1e9
let input_loss_pa     = loss[index] * 1e12
echo "bias_on_mv = $&bias_on_mv"
echo "trip_v = $&trip_v"
echo "iunit_v = $&iunit_v"
echo "dac_full_scale_na = $&dac_full_scale_na"
echo "half_unit_na = $&half_unit_na"
echo "iunit_reach_na = $&iunit_reach_na"
echo "reference_unit_na = $&reference_unit_na"
echo "input_loss_pa = $&input_loss_pa"

set wr_singlescale
set wr_vecnames
wrdata error_budget.txt held iin loss dac dump reach conv sample vddd
rusage time
.endc

.end
