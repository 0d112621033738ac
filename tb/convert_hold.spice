* convert_hold: whole csar converter, IIN held near full scale, meters read
* ============================================================================
* convert_hold.spice  held input near full scale over three frames
* ============================================================================

.param    period = 1u
.csparam  period = 1u
.csparam  step   = 2
.include  build/csar_adc_metered.spice
.include  tb/convert_common.inc

.end
