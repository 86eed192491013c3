tolrail wake bench
* ---------------------------------------------------------------------------
* wake.sp  PD release at 1.2 V, whole macro with its logic
* ---------------------------------------------------------------------------

.include ../cells/tolrail.spice

* KLU factors the matrix of the extracted core and the kit-cell logic
* several times faster than Sparse, with the same PGOOD edges.
.option klu

* ---------------------------------------------------------------------------
* Supply and sources
* ---------------------------------------------------------------------------

* VDD comes up with PD high and sits at 1.2 V long before PD falls at 10 us.
VDD   vdd 0 pwl(0 0 2u 1.2)
VREFS vref_source 0 {vref}
RREF  vref_source vref 10k

VPDIN pd_in 0 pwl(0 0 10u 0 10.001u 1.2)
XPD   pd pd_in vdd 0 sg13g2_inv_1
VCKIN clk_in 0 pulse(0 1.2 0 1n 1n 249n 500n)
XCLK  clk clk_in vdd 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Macro and load
* ---------------------------------------------------------------------------

XDUT  vdd 0 vref pd clk pgood tolrail
* The receiver of PGOOD sits on the chip side, on a supply at the corner
* level, while the watched rail follows the specification's levels.
VCTL  vctl 0 {vdd}
XLOAD pgood_load pgood vctl 0 sg13g2_inv_1

.control
save v(vdd) v(pd) v(pgood)
tran 10n 22u 0 1n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vdd) v(pd) v(pgood)
.endc

.end
