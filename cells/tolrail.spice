* ---------------------------------------------------------------------------
* tolrail.spice  rail monitor macro, core and blanking logic
* ---------------------------------------------------------------------------

.include tolrail_core.spice
.include ../build/logic/tolrail_logic.spice

.subckt tolrail VDD VSS VREF PD CLK PGOOD

XCORE  VDD VSS VREF PD DONE COMP VDDL PGOOD  tolrail_core
XLOGIC CLK PD COMP DONE VDDL VSS              tolrail_logic

* clock and logic-supply wiring
XCCLK  CLK  VSS cparasitic c=10f
XCVDDL VDDL VSS cparasitic c=20f

.ends tolrail
