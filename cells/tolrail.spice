* ---------------------------------------------------------------------------
* tolrail.spice  rail monitor macro, core and blanking logic
* ---------------------------------------------------------------------------

.include tolrail_core.spice
.include ../build/logic/tolrail_logic.spice

.subckt tolrail VDD VSS VREF PD CLK PGOOD

XCORE  VDD VSS VREF PD DONE COMP VDDL PGOOD  tolrail_core
XLOGIC CLK PD COMP DONE VDDL VSS              tolrail_logic

* Wiring between the drawn core, the logic and the pins. The core's own
* wiring comes from its extraction.
XCCLK   CLK   VSS cparasitic c=10f
XCVDDL  VDDL  VSS cparasitic c=20f
XCDONE  DONE  VSS cparasitic c=5f
XCCOMP  COMP  VSS cparasitic c=10f
XCPD    PD    VSS cparasitic c=10f
XCVREF  VREF  VSS cparasitic c=5f
XCPGOOD PGOOD VSS cparasitic c=5f

.ends tolrail
