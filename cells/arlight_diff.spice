* ----------------------------------------------------------------------
* arlight_diff.spice  receiver with differential ADC driver
* ----------------------------------------------------------------------
* The driver has its own supply pin, so that its current is read apart
* from the receiver's. Both pins take the same supply in use.
.subckt arlight_diff VDD VDDO VSS IN OUT VREF IBIAS RANGE VOCM PD OUTP OUTN
xrx  VDD  VSS IN  OUT  VREF IBIAS RANGE PD arlight
xadc VDDO VSS OUT VREF VOCM IBIAS PD    OUTP OUTN arlight_adc
.ends arlight_diff
