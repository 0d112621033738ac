* convert: whole csar converter at 100 kS/s, eight held input currents
* ============================================================================
* convert.spice  whole converter at 100 kS/s, codes
* ============================================================================

.param    period = 1u
.csparam  period = 1u
.csparam  step   = 0
.include  spice/csar_adc.spice
.include  tb/convert_common.inc

.end
