csar power_blocks  analog supply current by block over a frame
* ============================================================================
* power_blocks.spice  supply current of each analog block, full scale
* ============================================================================
* Bias, memory, extracted DAC and extracted comparator start from their
* operating point with EN high and SAMPLE high, and two frames of 10 us at
* a full-scale input of 1020 nA follow, with the logic lines driven as the
* controller drives them for that input (every trial bit kept). Each block
* draws VDDA through a meter of its own; the comparator's output stage
* draws VDDD. The average of each meter over the second frame is printed
* in nA. The logic, its power switch and the pin buffers are not here.

.include build/kit_cells.spice
.include spice/csar_dac.spice

* defaults for a run by hand, overridden by the corner's own
.param vdd=1.2 vddd=1.2
.option vntol=1e-5

.param   t0     = 5u
.param   period = 1u
.csparam t0     = 5u
.csparam frame  = 10u

* ----------------------------------------------------------------------------
* Supplies and meters
* ----------------------------------------------------------------------------
Vdda        vdda     0        {vdd}
Vddd        vddd     0        {vddd}
Vbias       vdda     vdda_b   0
Vmemory     vdda     vdda_m   0
Vdac        vdda     vdda_d   0
Vcomparator vdda     vdda_c   0
Vlogic      vddd     vddd_c   0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Iin      0          iin 1020n
Cin      iin        0 1p
Rin      iin        0 10G
Ven      en         0 {vddd}

* ----------------------------------------------------------------------------
* Logic lines of a full-scale frame
* ----------------------------------------------------------------------------
* SAMPLE high in cycles 0 and 1 to the falling edge, CONV in cycles 2 to 9,
* RST high in cycles 0 and 1 and in the first half of the others. Bit k is
* tried in cycle 9 - k and kept.
Vsample  sample     0 PULSE(0 {vddd} {t0}          2n 2n {1.5*period-2n} {10*period})
Vconv    conv       0 PULSE(0 {vddd} {t0+2*period} 2n 2n {8*period-2n}   {10*period})
Vrst     rst        0 PULSE({vddd} 0 {t0+2.5*period} 2n 2n {0.5*period-2n} {period})
Vb7      b7         0 PULSE(0 {vddd} {t0+2*period} 2n 2n {8*period-2n} {10*period})
Vb6      b6         0 PULSE(0 {vddd} {t0+3*period} 2n 2n {7*period-2n} {10*period})
Vb5      b5         0 PULSE(0 {vddd} {t0+4*period} 2n 2n {6*period-2n} {10*period})
Vb4      b4         0 PULSE(0 {vddd} {t0+5*period} 2n 2n {5*period-2n} {10*period})
Vb3      b3         0 PULSE(0 {vddd} {t0+6*period} 2n 2n {4*period-2n} {10*period})
Vb2      b2         0 PULSE(0 {vddd} {t0+7*period} 2n 2n {3*period-2n} {10*period})
Vb1      b1         0 PULSE(0 {vddd} {t0+8*period} 2n 2n {2*period-2n} {10*period})
Vb0      b0         0 PULSE(0 {vddd} {t0+9*period} 2n 2n {1*period-2n} {10*period})
Bbn7     bn7        0 V = {vddd} - V(b7)
Bbn6     bn6        0 V = {vddd} - V(b6)
Bbn5     bn5        0 V = {vddd} - V(b5)
Bbn4     bn4        0 V = {vddd} - V(b4)
Bbn3     bn3        0 V = {vddd} - V(b3)
Bbn2     bn2        0 V = {vddd} - V(b2)
Bbn1     bn1        0 V = {vddd} - V(b1)
Bbn0     bn0        0 V = {vddd} - V(b0)

* ----------------------------------------------------------------------------
* Blocks and wire loads
* ----------------------------------------------------------------------------
Xbias       iunit en vbp vbpc vbpcd vbn vbnc vdda_b 0 csar_bias
Xmemory     iin snode comp en sample conv vbp vbpc vbnc vdda_m 0 csar_memory
Xdac        vbp vbpcd b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+           conv en comp dump snode vdda_d 0 csar_dac
Xcomparator comp dump rst en dec vbn vdda_c vddd_c 0 csar_comparator
Cwire_comp  comp 0 4f
Cwire_vbn   vbn  0 20f
Cwire_vbnc  vbnc 0 20f
Cdec        dec  0 6f

* ----------------------------------------------------------------------------
* Run and averages
* ----------------------------------------------------------------------------
.control
set num_threads=1
save i(vbias) i(vmemory) i(vdac) i(vcomparator) i(vlogic)
let stop = t0 + 2 * frame
tran 10n $&stop 0 50n
let from = t0 + frame
meas tran bias_a            avg i(vbias)       from=$&from to=$&stop
meas tran memory_a          avg i(vmemory)     from=$&from to=$&stop
meas tran dac_a             avg i(vdac)        from=$&from to=$&stop
meas tran comparator_a      avg i(vcomparator) from=$&from to=$&stop
meas tran comparator_vddd_a avg i(vlogic)      from=$&from to=$&stop
let bias_na            = bias_a * 1e9
let memory_na          = memory_a * 1e9
let dac_na             = dac_a * 1e9
let comparator_na      = comparator_a * 1e9
let comparator_vddd_na = comparator_vddd_a * 1e9
print bias_na memory_na dac_na comparator_na comparator_vddd_na
.endc

.end
