* flow_core.spice  flat core with a known load on DONE
.subckt tolrail_core VDD VSS VREF PD DONE COMP VDDL PGOOD
X1 pgb DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 pgb DONE gn1 VSS sg13_lv_nmos w=0.5u
+ l=0.13u
X3 gn1 COMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C1 DONE VSS 2f
C2 COMP DONE 1e-15
C3 COMP VSS 7f
.ends tolrail_core
