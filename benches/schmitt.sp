tolrail Schmitt thresholds
* ---------------------------------------------------------------------------
* schmitt.sp  Schmitt trigger thresholds at the trip supply
* ---------------------------------------------------------------------------

.include ../cells/tolrail_schmitt.spice

* The thresholds matter at the falling trip, so the triangle runs at 1.08 V
* at every corner. A second copy holds the power-down state (IN at VDD) at
* the corner supply for its leakage.
.param vtrip = 1.08

vsup    vdd  0  {vtrip}

* ---------------------------------------------------------------------------
* Input triangle and load
* ---------------------------------------------------------------------------

* 10.8 mV/us, slower than OUT2 itself (0.5 uA into a few tens of fF), so a
* switching delay of 10 ns moves a threshold by 0.1 mV only
vin     in    0  pwl(0 0 10u 0 110u {vtrip} 210u 0 220u 0)

xdut    vdd  0  in  out  tolrail_schmitt
xload1  y1    out  vdd  0  sg13g2_inv_1
xload2  y2    out  vdd  0  sg13g2_inv_1

* ---------------------------------------------------------------------------
* Threshold probes
* ---------------------------------------------------------------------------

* diode copies of XM1 and XM4 at 100 nA x W/L
ivtn    0     ntn  {100n * 0.3 / 0.13}
xvtn    ntn   ntn  0    0    sg13_lv_nmos  w=0.3u  l=0.13u
ivtp    ntp   0    {100n * 0.3 / 0.5}
xvtp    ntp   ntp  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.5u

* ---------------------------------------------------------------------------
* Leakage in power-down at the corner supply
* ---------------------------------------------------------------------------

* IN is fed through its own ammeter, because the input gate leakage comes
* from the stage that holds OUT2 at VDD.
vsup_pd   vdd_pd   0  {vdd}
vblk_pd   vdd_pd   vblk_pd  0
vgate_pd  vdd_pd   in_pd    0
xdut_pd   vblk_pd  0  in_pd  out_pd  tolrail_schmitt
xload1_pd y1_pd    out_pd  vdd_pd  0  sg13g2_inv_1
xload2_pd y2_pd    out_pd  vdd_pd  0  sg13g2_inv_1

.control
save v(vdd) v(in) v(out) v(ntn) v(ntp) i(vblk_pd)
tran 20n 220u 0 50n
let vtn = v(ntn)
let vtp = v(vdd) - v(ntp)
let ileak = i(vblk_pd)
set wr_singlescale
set wr_vecnames
wrdata schmitt.dat v(vdd) v(in) v(out) vtn vtp ileak
.endc

.end
