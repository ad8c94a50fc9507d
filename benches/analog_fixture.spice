* ============================================================================
* analog_fixture.spice    Supply, reference and drivers around scull_analog
* ============================================================================

.include analog_supplies.spice

* pads
Cpad_in  rfin   0  100f
Cpad_out rfout  0  100f

Xdut vdda 0 rfin rfout iref bias_en steer1 steer2 steer3 steer4 scull_analog
