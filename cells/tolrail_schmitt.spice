* ---------------------------------------------------------------------------
* tolrail_schmitt.spice  inverting six-transistor Schmitt trigger
* ---------------------------------------------------------------------------

* Hand numbers follow the Schmitt-trigger section (5.5) of the Comparator
* chapter, at VDD 1.08 V and typical: VTN 0.42 V and |VTP| 0.36 V from
* copies of XM1 and XM4 at 100 nA x W/L, uCox n/p about 1.8.
*
* The square-law thresholds land 70 to 80 mV outside the simulated ones
* (VH 0.70 V, VL 0.40 V), because XM2 and XM5 already conduct in weak
* inversion below VT. The ratios were set on the simulated thresholds.
*
* NMOS stay at minimum length, where the lv threshold is highest and moves
* least over the corners. No NMOS is narrower than 0.3 um, because a
* 0.15 um device carries twice its share of current per um.

.subckt tolrail_schmitt VDD VSS IN OUT

* ---------------------------------------------------------------------------
* Pull-down side, upper threshold
* ---------------------------------------------------------------------------

* k1/k3 = 0.71 (eq. 5-25), VHi = 0.78 V
XM1  N    IN   VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XM3  VDD  OUT  N    VSS  sg13_lv_nmos  w=0.42u  l=0.13u

* k2/k4 = 23, k2/k5 = 1.2 (eq. 5-37); dVH is nil at typical, where XM4 and
* XM5 are below threshold at VHi, and 5 mV at fast
XM2  OUT  IN   N    VSS  sg13_lv_nmos  w=1u     l=0.13u

* ---------------------------------------------------------------------------
* Pull-up side, lower threshold
* ---------------------------------------------------------------------------

* k4/k6 = 0.71 (eq. 5-26), VLi = 0.33 V. L = 0.5 um cuts the leakage of
* XM4, which is off while IN is high and XM6 holds P low.
XM4  P    IN   VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.5u
XM6  VSS  OUT  P    VDD  sg13_lv_pmos  w=0.42u  l=0.5u

* k5/k2 = 0.83, k5/k1 = 2.8 (eq. 5-38 in the form symmetric to 5-37); dVL
* is nil at typical, where XM1 and XM2 are below threshold at VLi, and
* -25 mV at fast
XM5  OUT  IN   P    VDD  sg13_lv_pmos  w=1.5u   l=0.13u

.ends tolrail_schmitt
