tolrail supply bench
* ---------------------------------------------------------------------------
* supply.sp  enabled and power-down current at the corner supply
* ---------------------------------------------------------------------------

.include ../cells/tolrail.spice

* KLU factors the matrix of the extracted core and the kit-cell logic
* several times faster than Sparse.
.option klu

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

* The macro alone draws from VDD. The bench drivers have their own rail at
* the same level, so that their current stays out of the figures.
VDD   vdd 0 pwl(0 0 2u {vdd})
VDRV  vdrv 0 pwl(0 0 2u {vdd})
VREFS vref_source 0 {vref}
RREF  vref_source vref 10k

* PD high with CLK running to 30 us, then released
VPDIN pd_in 0 pwl(0 0 30u 0 30.001u {vdd})
XPD   pd pd_in vdrv 0 sg13g2_inv_1
VCKIN clk_in 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
XCLK  clk clk_in vdrv 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Macro and load
* ---------------------------------------------------------------------------

XDUT  vdd 0 vref pd clk pgood tolrail
XLOAD pgood_load pgood vdrv 0 sg13g2_inv_1

.control
save v(vdd) v(pd) v(pgood) i(vdd)
tran 10n 50u 0 1n
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(vdd) v(pd) v(pgood) i(vdd)
.endc

.end
