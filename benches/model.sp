tolrail model parameter bench
* ---------------------------------------------------------------------------
* model.sp  block figures of the core for the real-number model
* ---------------------------------------------------------------------------

.include ../cells/tolrail_core.spice

* ---------------------------------------------------------------------------
* Levels and times
* ---------------------------------------------------------------------------

* The core runs alone with DONE held high, so PGOOD follows COMP and the
* tap select still acts. One transient holds five parts:
*   0 to 30 us     VDD ramps to 1.2 V in 20 us (working supply from VBN)
*   30 to 50 us    PD pulses high for 10 us (wake-up)
*   50 to 64 us    VDD steps from 1.15 to 1.00 V in 50 ns (detection delay)
*   64 to 185 us   VDD at the falling threshold, VREF swept up twice
*   185 to 308 us  VDD at the rising threshold, VREF swept down twice
* Each offset is taken at two sweep rates and extrapolated to rate zero by
* the post script. The slow rate equals the tap's rate in the trip bench.
.param vdd_fall  = {vref * 63 / 35}
.param vdd_rise  = {vref * 63 / 34}
.param span      = 6m
.param reset     = 25m
.param rate_slow = {0.3 * 35 / 63}
.param t_fast    = {2 * span / (2 * rate_slow) * 1e-3}
.param t_slow    = {2 * span / rate_slow * 1e-3}

* sweep start times
.param t_f1 = 70u
.param t_f2 = {t_f1 + t_fast + 6u}
.param t_r0 = {t_f2 + t_slow}
.param t_r1 = {t_r0 + 5u}
.param t_r2 = {t_r1 + t_fast + 6u}
.param t_end = {t_r2 + t_slow + 2u}

VDD   vdd 0 pwl(0 0  20u 1.2  50u 1.2  51u 1.15  60u 1.15  60.05u 1.00  64u 1.00
+               65u {vdd_fall}  {t_r0 + 1u} {vdd_fall}  {t_r0 + 2u} {vdd_rise}
+               {t_end} {vdd_rise})

* The resets between sweeps drive the tap 25 mV (falling) or 30 mV
* (rising) past VREF, so that PGOOD turns over before the next sweep.
VREFS vref_source 0 pwl(0 {vref}  64u {vref}  65u {vref - reset}
+       {t_f1 - 1u} {vref - reset}  {t_f1} {vref - span}
+       {t_f1 + t_fast} {vref + span}  {t_f1 + t_fast + 1u} {vref - reset}
+       {t_f2 - 1u} {vref - reset}  {t_f2} {vref - span}
+       {t_f2 + t_slow} {vref + span}  {t_r0 + 1u} {vref + reset}
+       {t_r1 - 1u} {vref + reset}  {t_r1} {vref + span}
+       {t_r1 + t_fast} {vref - span}  {t_r1 + t_fast + 1u} {vref + reset + 5m}
+       {t_r2 - 1u} {vref + reset + 5m}  {t_r2} {vref + span}
+       {t_r2 + t_slow} {vref - span}  {t_end} {vref - span})
RREF  vref_source vref 10k

* PD high from 30 to 40 us through a kit inverter, DONE held high
VPDIN pd_in 0 pwl(0 1.2  30u 1.2  30.001u 0  40u 0  40.001u 1.2)
XPD   pd pd_in vdd 0 sg13g2_inv_1
XDONE done vdd 0 sg13g2_tiehi

* ---------------------------------------------------------------------------
* Core and load
* ---------------------------------------------------------------------------

XCORE vdd 0 vref pd done comp vddl pgood tolrail_core
VCTL  vctl 0 {vdd}
XLOAD pgood_load pgood vctl 0 sg13g2_inv_1

* Gear integration from the configuration. Trapezoidal integration, as in
* the trip bench, stopped with "timestep too small" at fast as the
* comparator woke after PD fell.

* The node names inside the core are those of its extraction. The stop
* time is t_end written out, because the post script reads it as a number.
.control
save v(vdd) v(vref) v(pd) v(pgood) v(xcore.vbn) v(xcore.xdiv_tap_hi) v(xcore.xdiv_tap_lo)
tran 20n 308u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata model.dat v(vdd) v(vref) v(pd) v(pgood) v(xcore.vbn) v(xcore.xdiv_tap_hi) v(xcore.xdiv_tap_lo)
.endc

.end
