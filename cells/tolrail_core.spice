* ---------------------------------------------------------------------------
* tolrail_core.spice  analog core of the rail monitor
* ---------------------------------------------------------------------------

.include tolrail_bias.spice
.include tolrail_divider.spice
.include tolrail_pair.spice
.include tolrail_stage2.spice
.include tolrail_schmitt.spice
.include tolrail_always_on.spice

.subckt tolrail_core VDD VSS VREF PD DONE COMP VDDL PGOOD

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

XBIAS    VDD VSS PD PDB VBN RUN                 tolrail_bias
XDIV     VDD VSS PD PDB PGOOD VTAP              tolrail_divider
XPAIR    VDD VSS VTAP VREF VBN PD PDB OUT1      tolrail_pair
XSTAGE2  VDD VSS OUT1 VBN VREF PD PDB RUN OUT2  tolrail_stage2
XSCHMITT VDD VSS OUT2 COMP                      tolrail_schmitt
XAON     VDD VSS PD DONE COMP PDB VDDL PGOOD    tolrail_always_on

* ---------------------------------------------------------------------------
* Reference pin filter
* ---------------------------------------------------------------------------

* The pair and the replica hang 0.1 pF of gate on VREF, which the chip
* reference feeds through 10 kOhm. Each tap switch and Schmitt edge kicks
* it through the pair's tail (0.41 mV at typical). 0.6 pF of MIM at the pin
* cuts that to 0.07 mV, so the regulators that share the reference do not
* see one another's trips.
XCREF    VREF VSS                               cap_cmim w=20u l=20u

.ends tolrail_core
