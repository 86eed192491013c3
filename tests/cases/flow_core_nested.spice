* flow_core_nested.spice  core whose DONE gates sit in a child cell
.subckt tolrail_nand DONE COMP PGB VDD VSS
X1 PGB DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends tolrail_nand
.subckt tolrail_core VDD VSS VREF PD DONE COMP VDDL PGOOD
XAON DONE COMP pgb VDD VSS tolrail_nand
C1 DONE VSS 2f
.ends tolrail_core
