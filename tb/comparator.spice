* comparator: csar_comparator loaded by the DAC at code 128 and the memory
* ============================================================================
* comparator.spice  resolve time of a 2 nA difference, and recovery
* ============================================================================
* Bias, memory, DAC and comparator run from bench-driven frames of 10 us.
* The converter starts from its operating point with EN high, so the bias
* is settled at t = 0. Frame 2 measures the held and the DAC currents at
* the memory's output and at the DAC's port; IIN is then set so that the
* held current is 2 nA above or below the DAC's. Trials: +2 nA, -2 nA, each of them right
* after a full-scale trial of the other sign, and small differences at codes
* 0 and 255 for the COMP capacitance. Each trial is judged by the sign it
* aims at; the difference read at the end of its reset is printed beside it.
* tools/resolve.py reads the table.

.include build/kit_cells.spice
.include spice/csar_dac.spice

* ----------------------------------------------------------------------------
* Supplies and analog sources
* ----------------------------------------------------------------------------
Vdda     vdda       0 {vdd}
Vddd     vddd       0 {vddd}
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin dc 510n
Cin      iin        0 1p
Rin      iin        0 10G

* ----------------------------------------------------------------------------
* Logic through 1 kOhm into kit buffers
* ----------------------------------------------------------------------------
* Frames repeat every 10 us from t = 0: SAMPLE high to 1.5 us, CONV high
* from 2 us. RST is high in the first half of cycles 2 and 3, where every
* trial falls, and low in their second half. The comparator waits in reset
* through the other cycles, where the converter would run its later bits;
* their decisions would cost time points and bear on no trial.
Venable  en_src     0 {vddd}
Vsample  sample_src 0 PULSE({vddd} 0 1.5u 2n 2n 8.498u 10u)
Vconv    conv_src   0 PULSE(0 {vddd} 2u 2n 2n 7.998u 10u)
Vrst     rst_src    0 PWL(0 {vddd} 2.5u {vddd} 2.502u 0 3u 0 3.002u {vddd} 3.5u {vddd} 3.502u 0
+ 4u 0 4.002u {vddd} 10u {vddd}) r=0
* DAC codes from 20 us: frames 0 to 2 code 128 in cycle 2; frame 3 code
* 255 then 128; frame 4 code 0 then 128; frame 5 code 0; frame 6 code 255.
Vbit7    bit7_src   0 PWL(0 0 22u 0 22.002u {vddd} 23u {vddd} 23.002u 0 32u 0 32.002u {vddd}
+ 33u {vddd} 33.002u 0 42u 0 42.002u {vddd} 43u {vddd} 43.002u 0 52u 0 52.002u {vddd}
+ 54u {vddd} 54.002u 0 63u 0 63.002u {vddd} 64u {vddd} 64.002u 0 82u 0 82.002u {vddd}
+ 83u {vddd} 83.002u 0)
Vbit6    bit6_src   0 PWL(0 0 52u 0 52.002u {vddd} 53u {vddd} 53.002u 0 82u 0 82.002u {vddd} 83u {vddd} 83.002u 0)
Vbit5    bit5_src   0 PWL(0 0 52u 0 52.002u {vddd} 53u {vddd} 53.002u 0 82u 0 82.002u {vddd} 83u {vddd} 83.002u 0)
Vbit4    bit4_src   0 PWL(0 0 52u 0 52.002u {vddd} 53u {vddd} 53.002u 0 82u 0 82.002u {vddd} 83u {vddd} 83.002u 0)
Vbit3    bit3_src   0 PWL(0 0 52u 0 52.002u {vddd} 53u {vddd} 53.002u 0 82u 0 82.002u {vddd} 83u {vddd} 83.002u 0)
Vbit2    bit2_src   0 PWL(0 0 52u 0 52.002u {vddd} 53u {vddd} 53.002u 0 82u 0 82.002u {vddd} 83u {vddd} 83.002u 0)
Vbit1    bit1_src   0 PWL(0 0 52u 0 52.002u {vddd} 53u {vddd} 53.002u 0 82u 0 82.002u {vddd} 83u {vddd} 83.002u 0)
Vbit0    bit0_src   0 PWL(0 0 52u 0 52.002u {vddd} 53u {vddd} 53.002u 0 82u 0 82.002u {vddd} 83u {vddd} 83.002u 0)

Ren      en_src     en_a     1k
Rsample  sample_src sample_a 1k
Rconv    conv_src   conv_a   1k
Rrst     rst_src    rst_a    1k
Rbit7    bit7_src   bit7_a   1k
Rbit6    bit6_src   bit6_a   1k
Rbit5    bit5_src   bit5_a   1k
Rbit4    bit4_src   bit4_a   1k
Rbit3    bit3_src   bit3_a   1k
Rbit2    bit2_src   bit2_a   1k
Rbit1    bit1_src   bit1_a   1k
Rbit0    bit0_src   bit0_a   1k
Xen      en         en_a     vddd 0 sg13g2_buf_1
Xsample  sample     sample_a vddd 0 sg13g2_buf_1
Xconv    conv       conv_a   vddd 0 sg13g2_buf_1
Xrst     rst        rst_a    vddd 0 sg13g2_buf_1
Xb7      b7         bit7_a   vddd 0 sg13g2_buf_1
Xb6      b6         bit6_a   vddd 0 sg13g2_buf_1
Xb5      b5         bit5_a   vddd 0 sg13g2_buf_1
Xb4      b4         bit4_a   vddd 0 sg13g2_buf_1
Xb3      b3         bit3_a   vddd 0 sg13g2_buf_1
Xb2      b2         bit2_a   vddd 0 sg13g2_buf_1
Xb1      b1         bit1_a   vddd 0 sg13g2_buf_1
Xb0      b0         bit0_a   vddd 0 sg13g2_buf_1
Xbn7     bn7        b7       vddd 0 sg13g2_inv_1
Xbn6     bn6        b6       vddd 0 sg13g2_inv_1
Xbn5     bn5        b5       vddd 0 sg13g2_inv_1
Xbn4     bn4        b4       vddd 0 sg13g2_inv_1
Xbn3     bn3        b3       vddd 0 sg13g2_inv_1
Xbn2     bn2        b2       vddd 0 sg13g2_inv_1
Xbn1     bn1        b1       vddd 0 sg13g2_inv_1
Xbn0     bn0        b0       vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Blocks, wire loads and the controller's input as DEC's load
* ----------------------------------------------------------------------------
Xbias        iunit en vbp vbpc vbpcd vbn vbnc vdda 0 csar_bias
Xmemory      iin snode comp_memory en sample conv vbp vbpc vbnc vdda 0 csar_memory
* held current read at the memory's output, whatever the cell's topology
Vmemory_out  comp  comp_memory 0
Xdac         vbp vbpcd b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+            conv en comp_dac dump snode vdda 0 csar_dac
* DAC current read at its port, since the extracted DAC renumbers devices
Vdac_comp    comp  comp_dac 0
Xcomparator  comp dump rst en dec vbn vdda vddd 0 csar_comparator
Cwire_comp   comp  0 4f
Cwire_vbn    vbn   0 20f
Cwire_vbnc   vbnc  0 20f
Cwire_dec    dec   0 6f
Xdec_load    dec_l dec vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Each stop falls at the end of a reset, where COMP sits at its trip voltage;
* IIN is set there for the next frame's sample.
.control
set num_threads=1
save v(comp) v(dec) v(rst) v(vddd) i(vmemory_out) i(vdac_comp)

* frame 0 measures the offset of the held current at IIN = 510 nA
stop when time > 22.49u
tran 10n 84u 0 20n
let n      = length(time) - 1
let held   = i(vmemory_out)[n]
let dac128 = -i(vdac_comp)[n]
let offset = held - 510n
let centre = dac128 - offset
echo "calibration held = $&held dac = $&dac128"

* frames 1 to 6: IIN, the stop in the trial's reset, the trial's kind
compose iin_next values 0 0 0 0 0 0 0
let iin_next[1] = centre + 2n
let iin_next[2] = centre - 2n
let iin_next[3] = centre + 2n
let iin_next[4] = centre - 2n
let iin_next[5] = 2n - offset
let iin_next[6] = dac128 * 255 / 128 - 2n - offset
if iin_next[5] lt 0
  let iin_next[5] = 0
end
compose stop_at values 0 32.49e-6 42.49e-6 53.49e-6 63.49e-6 72.49e-6 82.49e-6
compose codes   values 128 128 128 128 128 0 255
compose aims    values 0 2 2 2 2 2 2
let aims[2] = -2
let aims[4] = -2
let aims[6] = -2
let k = 1
while k lt 7
  delete all
  let current = iin_next[k]
  alter Iin dc = $&current
  let at = stop_at[k]
  stop when time > $&at
  resume
  let n    = length(time) - 1
  let held = i(vmemory_out)[n]
  let dac  = -i(vdac_comp)[n]
  let diff_na = (held - dac) * 1e9
  let code = codes[k]
  let aim = aims[k]
  let stop_time = time[n]
  if k lt 3
    echo "trial kind=plain code=$&code aim_na=$&aim diff_na=$&diff_na at=$&stop_time"
  end
  if k eq 3
    echo "trial kind=recovery code=$&code aim_na=$&aim diff_na=$&diff_na at=$&stop_time"
  end
  if k eq 4
    echo "trial kind=recovery code=$&code aim_na=$&aim diff_na=$&diff_na at=$&stop_time"
  end
  if k gt 4
    echo "trial kind=capacitance code=$&code aim_na=$&aim diff_na=$&diff_na at=$&stop_time"
  end
  let k = k + 1
end
delete all
resume

let comp = v(comp)
let dec  = v(dec)
let rst  = v(rst)
set wr_singlescale
set wr_vecnames
linearize comp dec rst vddd
wrdata comparator.txt comp dec rst vddd
rusage time
.endc

.end
