tolrail ramp bench
* ---------------------------------------------------------------------------
* ramp.sp  Schmitt output while VDD ramps 0 to 1.2 V in 20 us
* ---------------------------------------------------------------------------

.include ../cells/tolrail_core.spice
.include logic_cosim.inc

* KLU factors the matrix of the extracted core several times faster than
* Sparse.
.option klu

* ---------------------------------------------------------------------------
* Supply and sources
* ---------------------------------------------------------------------------

VDD   vdd 0 pwl(0 0 20u 1.2 22u 1.2)
VREFS vref_source 0 {vref}
RREF  vref_source vref 10k

VPDIN pd_in 0 1.2
XPD   pd pd_in vdd 0 sg13g2_inv_1
VCKIN clk_in 0 pulse(0 1.2 0 1n 1n 249n 500n)
XCLK  clk clk_in vdd 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Core, logic and load
* ---------------------------------------------------------------------------

XCORE  vdd 0 vref pd done comp vddl pgood tolrail_core
XLOGIC clk pd comp done tolrail_logic_cosim
* The receiver of PGOOD sits on the chip side, on a supply at the corner
* level, while the watched rail follows the specification's levels.
VCTL  vctl 0 {vdd}
XLOAD pgood_load pgood vctl 0 sg13g2_inv_1

.control
save v(vdd) v(comp)
tran 10n 22u
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vdd) v(comp)
.endc

.end
