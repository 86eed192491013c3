tolrail trip bench
* ---------------------------------------------------------------------------
* trip.sp  falling trip and hysteresis, core alone
* ---------------------------------------------------------------------------

.include ../cells/tolrail_core.spice

* ---------------------------------------------------------------------------
* Supply ramp
* ---------------------------------------------------------------------------

* The core powers up from 0 V (uic), so no operating point of the
* tap-select loop is solved, then VDD crosses each window slowly: down
* through the falling trip, and up through the rising one.
*
* Ramp lag: at slow the trips moved by 2.0 mV (falling) and 2.4 mV
* (rising) for each mV/us of ramp rate, measured at 0.125 to 1 mV/us, so
* 0.3 mV/us reads the falling trip 0.6 mV low and the rising trip 0.7 mV
* high. Halving the rate on the extracted core moved the trips by 0.21 and
* 0.23 mV at typical and by 0.14 and 0.13 mV at fast, a lag of 0.4 mV and
* 0.3 mV.
*
* Past each slow window VDD runs on at 1 mV/us, down to 1.045 V and up to
* 1.155 V, and it starts from 1.16 V, so that a trip outside the
* specification's range still reads as a figure, not as a missing edge.
.param rate      = 0.3
.param rate_out  = 1.0
.param vdd_peak  = 1.16
.param fall_top  = 1.098
.param fall_end  = 1.062
.param vdd_floor = 1.045
.param rise_low  = 1.096
.param rise_end  = 1.132
.param vdd_ceil  = 1.155
.param t_up      = 10u
.param t_settle  = 20u
.param t_fall    = {t_settle + 4u}
.param t_low     = {t_fall + (fall_top - fall_end) / rate * 1e-3}
.param t_floor   = {t_low + (fall_end - vdd_floor) / rate_out * 1e-3}
.param t_rise    = {t_floor + 4u}
.param t_top     = {t_rise + (rise_end - rise_low) / rate * 1e-3}
.param t_end     = {t_top + (vdd_ceil - rise_end) / rate_out * 1e-3}

VDD   vdd 0 pwl(0 0  {t_up} {vdd_peak}  {t_settle} {vdd_peak}  {t_fall} {fall_top}
+               {t_low} {fall_end}  {t_floor} {vdd_floor}  {t_rise} {rise_low}
+               {t_top} {rise_end}  {t_end} {vdd_ceil})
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

* Trapezoidal integration. Gear at the same step limit stopped with
* "timestep too small" at the Schmitt switch in 2 of 100 slow samples.
.option method=trap

* The stop time is t_end written out, because the post script reads it as
* a number.
.control
save v(vdd) v(pgood)
tran 20n 308u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vdd) v(pgood)
.endc

.end
