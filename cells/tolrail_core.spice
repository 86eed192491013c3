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

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* Lengths from the floor plan: divider and pair side by side, bias and
* stage 2 beside the pair, the always-on block at the pin edge. About
* 0.1 fF/um for Metal1 and Metal2 at minimum width.
XCVTAP  VTAP  VSS cparasitic c=10f
XCVREF  VREF  VSS cparasitic c=15f
XCVBN   VBN   VSS cparasitic c=10f
XCOUT1  OUT1  VSS cparasitic c=5f
XCOUT2  OUT2  VSS cparasitic c=5f
XCCOMP  COMP  VSS cparasitic c=10f
XCPDB   PDB   VSS cparasitic c=20f
XCPD    PD    VSS cparasitic c=20f
XCPGOOD PGOOD VSS cparasitic c=15f
XCDONE  DONE  VSS cparasitic c=5f

.ends tolrail_core
