* convert_step: whole csar converter at 100 kS/s, inputs after full scale
* ============================================================================
* convert_step.spice  codes right after a full-scale frame
* ============================================================================

.param    period = 1u
.csparam  period = 1u
.csparam  step   = 1
.include  spice/csar_adc.spice
.include  tb/convert_common.inc

.end
