tolrail trip bench
* ---------------------------------------------------------------------------
* trip.sp  falling trip and hysteresis, core alone
* ---------------------------------------------------------------------------

.include ../cells/tolrail_core.spice

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

* VDD is swept quasi-statically, down from 1.13 V and then up from 1.05 V.
* Each sweep starts where one state alone exists, and each point starts
* from the last, so the sweeps follow the hysteresis. A ramp at 1 mV/us
* read 1.3 mV low at typical from the first-stage lag.
VDD   vdd 0 dc 1.13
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
* The receiver of PGOOD sits on the chip side, on a supply at the corner
* level, while the watched rail follows the specification's levels.
VCTL  vctl 0 {vdd}
XLOAD pgood_load pgood vctl 0 sg13g2_inv_1

* The tap select closes a positive loop, so the operating point has an
* unstable middle solution beside the two states; a mismatch sample at
* slow landed on it with PGOOD at 0.54 V. Each sweep's first point is
* guided towards the state that alone is stable there, though ngspice's
* gmin stepping can still carry it to the middle solution.
.param state = 1.13
.nodeset v(pgood)={state} v(comp)={state}

.control
save v(vdd) v(pgood)
set wr_singlescale
set wr_vecnames
dc VDD 1.13 1.05 -0.5m
wrdata trip_fall.dat v(vdd) v(pgood)
alterparam state = 0
reset
dc VDD 1.05 1.14 0.5m
wrdata trip_rise.dat v(vdd) v(pgood)
.endc

.end
