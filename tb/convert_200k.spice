* convert_200k: whole csar converter at 200 kS/s, eight held input currents
* ============================================================================
* convert_200k.spice  whole converter at 200 kS/s, codes
* ============================================================================

.param    period = 0.5u
.csparam  period = 0.5u
.csparam  step   = 0
.include  spice/csar_adc.spice
.include  tb/convert_common.inc

.end
