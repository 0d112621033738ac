csar model_noise  noise of the memory and the comparator for the model
* ============================================================================
* model_noise.spice  .noise of csar_memory and csar_comparator
* ============================================================================
* ngspice's devices are silent in a transient and it has no periodic noise
* analysis, so the model's noise is estimated from two small-signal runs at
* DC operating points. tools/model_bench.py integrates the spectra.
*
* memory_full.txt    memory sampling full scale, output the held gate G,
*                    input IIN: the noise frozen on G when SAMPLE falls, and
*                    the input-referred current noise of the memory's devices
* memory_zero.txt    the same at zero input
* comparator_noise.txt  comparator in reset, input a current into COMP: its
*                    input-referred current noise. The reset switch conducts
*                    here and is off while the comparator decides, so this
*                    overstates the noise of a decision.

.include build/kit_cells.spice

* defaults for a run by hand, overridden by the corner's own
.param vdd=1.2 vddd=1.2
.param vtrip = {vdd - 0.41}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
Vdda     vdda       0 {vdd}
Vddd     vddd       0 {vddd}
Iunit    0          iunit 4n
Cunit    iunit      0 1p
Runit    iunit      0 1T
Ven      en         0 {vddd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias    iunit en vbp vbpc vbpcd vbn vbnc vdda 0 csar_bias
Cwire    vbnc  0 20f

* ----------------------------------------------------------------------------
* Memory sampling
* ----------------------------------------------------------------------------
* SAMPLE high and CONV low: the gate switch closes G on the memory, IIN
* flows in with the half unit, and OUT waits at the trip voltage.
Iin      0          iin dc 1020n ac 1
Cin      iin        0 1p
Rin      iin        0 10G
Ihalf    0          snode 2n
Csnode   snode      0 30f
Vout     out        0 {vtrip}
Vsample  sample     0 {vddd}
Vconv    conv       0 0
Xmemory  iin snode out en sample conv vbp vbpc vbnc vdda 0 csar_memory

* ----------------------------------------------------------------------------
* Comparator in reset
* ----------------------------------------------------------------------------
* Mid-scale dump current of 512 nA into DUMP; COMP carries no net current.
Inoise   0          comp dc 0 ac 1
Idump    0          dump 512n
Vrst     rst        0 {vddd}
Xcmp     comp dump rst en dec vbn vdda vddd 0 csar_comparator
Cdec     dec        0 5f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each noise run leaves its totals plot current, its spectra the one before
noise v(xmemory.g) iin dec 10 100 1g
let memory_gate_full_uv = onoise_total * 1e6
print memory_gate_full_uv
setplot previous
wrdata memory_full.txt onoise_spectrum inoise_spectrum

alter iin dc = 0
noise v(xmemory.g) iin dec 10 100 1g
let memory_gate_zero_uv = onoise_total * 1e6
print memory_gate_zero_uv
setplot previous
wrdata memory_zero.txt onoise_spectrum inoise_spectrum

noise v(comp) inoise dec 10 100 1g
setplot previous
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc

.end
