tolrail supply current bench
* ---------------------------------------------------------------------------
* current.sp  supply current against VDD, PD low and high
* ---------------------------------------------------------------------------

.include ../cells/tolrail_core.spice

* Two cores alone, one enabled and one powered down, each fed through its
* own ammeter from the swept supply. DONE is held high, so the enabled
* core's PGOOD follows its comparator, and the logic behind the header is
* left out. The sweep rises, so the tap-select loop follows its rising
* branch.
VDD   vdd 0 0
VREFS vref_source 0 {vref}
RREF  vref_source vref 10k

VON   vdd vdd_on 0
VOFF  vdd vdd_off 0

* PD through kit inverters on each core's own supply
XPDON  pd_on  vdd_on  vdd_on  0 sg13g2_inv_1
XPDOFF pd_off 0       vdd_off 0 sg13g2_inv_1
XDON   done_on  vdd_on  0 sg13g2_tiehi
XDOFF  done_off vdd_off 0 sg13g2_tiehi

XON  vdd_on  0 vref pd_on  done_on  comp_on  vddl_on  pgood_on  tolrail_core
XOFF vdd_off 0 vref pd_off done_off comp_off vddl_off pgood_off tolrail_core

.control
save v(vdd) i(von) i(voff) v(pgood_on)
dc VDD 0 1.32 5m
set wr_singlescale
set wr_vecnames
wrdata current.dat v(vdd) i(von) i(voff) v(pgood_on)
meas dc enabled_a find i(von) at=1.2
meas dc pd_a find i(voff) at=1.2
.endc

.end
