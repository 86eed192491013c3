tolrail chain bench
* ---------------------------------------------------------------------------
* chain.sp  whole macro through ramp, dip, power-down, collapse and sag
* ---------------------------------------------------------------------------

.include ../cells/tolrail.spice

* KLU factors the matrix of the extracted core and the kit-cell logic
* several times faster than Sparse, with the same PGOOD edges.
.option klu

* ---------------------------------------------------------------------------
* Supply sequence
* ---------------------------------------------------------------------------

*   0 to  20 us  ramp 0 to 1.2 V, PD high from 8 to 12 us
*  20 to  36 us  hold 1.2 V
*  36 to  41 us  dip to 1.0 V, 50 ns edges
*  41 to  55 us  hold 1.2 V
*  55 to  58 us  PD high
*  58 to  70 us  hold 1.2 V
*  70 to  80 us  fast fall to 0.3 V in 50 ns, held 10 us, back in 50 ns
*  80 to  95 us  hold 1.2 V
*  95 to 105 us  slow sag to 0.65 V, held 10 us
* 115 to 116 us  collapse to 0
VDD vdd 0 pwl(0 0  20u 1.2  36u 1.2  36.05u 1.0  41u 1.0  41.05u 1.2
+              70u 1.2  70.05u 0.3  80u 0.3  80.05u 1.2  95u 1.2
+              105u 0.65  115u 0.65  116u 0  120u 0)

* ---------------------------------------------------------------------------
* Bench sources
* ---------------------------------------------------------------------------

* Reference through its source impedance
VREFS vref_source 0 {vref}
RREF  vref_source vref 10k

* PD and CLK come from kit inverters on the watched rail, as on chip.
VPDIN pd_in 0 pwl(0 1.2  8u 1.2  8.001u 0  12u 0  12.001u 1.2
+                 55u 1.2  55.001u 0  58u 0  58.001u 1.2)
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
tran 10n 120u 0 2n
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(vdd) v(pd) v(pgood)
.endc

.end
