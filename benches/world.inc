* ----------------------------------------------------------------------
* world.inc  photodiode, load and pin drive of one receiver
* ----------------------------------------------------------------------
* Photocurrent sources go from PDK to PDA in the deck. The cathode has its
* own 0 V source so that photocurrent stays out of the supply current.
.subckt rx_world VDD VSS IN OUT VREF IBIAS RANGE PDK PDA VREF_SOURCE RANGE_LEVEL

* photodiode
vpd VDD PDK 0
cpd PDK PDA 1.8p
rpd PDA IN  50 noisy=0

* load
cload OUT VSS 2p
rload OUT VSS 10k noisy=0

* pin drive
rvref  VREF_SOURCE VREF  1k noisy=0
rrange RANGE_LEVEL RANGE 1k noisy=0
* The IBIAS source cannot pull the pin above VDD, as a real mirror output
* would not; the clamp stays reverse biased in normal operation.
ibias  VDD IBIAS 10u
dclamp IBIAS VDD compliance
.model compliance d is=1e-15 n=1
.ends rx_world

* ----------------------------------------------------------------------
* ADC side of the differential driver
* ----------------------------------------------------------------------
* Each output drives an ADC's 2 pF sampling capacitor. VOCM loads only
* gates, so its 1 kOhm drive drops nothing.
.subckt adc_world VSS OUTP OUTN VOCM VOCM_SOURCE
cp    OUTP        VSS  2p
cn    OUTN        VSS  2p
rvocm VOCM_SOURCE VOCM 1k noisy=0
.ends adc_world
