tolrail trip bench
* ---------------------------------------------------------------------------
* trip.sp  falling trip and hysteresis, core alone
* ---------------------------------------------------------------------------

.include ../cells/tolrail_core.spice

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

* VDD settles at 1.2 V, steps to 1.095 V, falls at 1 mV/us across the
* falling window, steps to 1.100 V and rises at 1 mV/us across the rising
* window.
VDD   vdd 0 pwl(0 0  5u 1.2  15u 1.2  16u 1.095  46u 1.065  47u 1.100  77u 1.130)
VREFS vref_source 0 {vref}
RREF  vref_source vref 10k

* PD held low by a kit inverter, DONE held high by a tie cell
VPDIN pd_in 0 1.2
XPD   pd pd_in vdd 0 sg13g2_inv_1
XDONE done vdd 0 sg13g2_tiehi

* ---------------------------------------------------------------------------
* Core and load
* ---------------------------------------------------------------------------

XCORE vdd 0 vref pd done comp vddl pgood tolrail_core
XLOAD pgood_load pgood vdd 0 sg13g2_inv_1

.control
save v(vdd) v(pgood)
tran 20n 77u
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vdd) v(pgood)
.endc

.end
