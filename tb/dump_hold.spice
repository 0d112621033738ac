csar dump_hold  DUMP against the trip voltage over the dump current
* ============================================================================
* dump_hold.spice  dump holder of csar_comparator, DC
* ============================================================================
* The comparator sits in reset, so COMP rests at its trip voltage, and a
* current source sweeps the dump current from 0 to 1.03 uA into DUMP. The
* deck prints the trip voltage, DUMP at both ends of the sweep and
* dump_offset_mv, the largest |DUMP - COMP| over the sweep.

* defaults for a run by hand, overridden by the corner's own
.param vdd=1.2 vddd=1.2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda   0      {vdd}
VDDD   vddd   0      {vddd}

* ----------------------------------------------------------------------------
* Unit current of 4 nA with 1 pF and 1 TOhm
* ----------------------------------------------------------------------------
IUNIT  0      iunit  4n
CUNIT  iunit  0      1p
RUNIT  iunit  0      1T

* ----------------------------------------------------------------------------
* Enable and reset through 1 kOhm into kit buffers
* ----------------------------------------------------------------------------
VEN    en_s   0      {vddd}
REN    en_s   en_a   1k
XEN    en     en_a   vddd   0   sg13g2_buf_1
VRST   rst_s  0      {vddd}
RRST   rst_s  rst_a  1k
XRST   rst    rst_a  vddd   0   sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bias, comparator and the dump current
* ----------------------------------------------------------------------------
XBIAS  iunit en vbp vbpc vbpcd vbn vbnc vdda 0 csar_bias
XCMP   comp dump rst en dec vbn vdda vddd 0 csar_comparator
XDEC   dec_l  dec    vddd   0   sg13g2_buf_1
IDUMP  vdda   dump   0

.control
set num_threads=1
dc idump 0 1.03u 10n
let offset_mv = (v(dump) - v(comp)) * 1000
let last = length(offset_mv) - 1
let trip_v = v(comp)[0]
let dump_zero_v = v(dump)[0]
let dump_full_v = v(dump)[last]
let dump_offset_mv = vecmax(abs(offset_mv))
print trip_v dump_zero_v dump_full_v dump_offset_mv
rusage time
.endc

.end
