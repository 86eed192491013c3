tolrail chatter bench
* ---------------------------------------------------------------------------
* chatter.sp  slow noisy crossing of the trip with the tap held
* ---------------------------------------------------------------------------

.include ../cells/tolrail_bias.spice
.include ../cells/tolrail_pair.spice
.include ../cells/tolrail_stage2.spice
.include ../cells/tolrail_schmitt.spice

* Balance, noise and sample time are found by the analyses below and set
* with alterparam before the transient.
* Newton alone does not find the comparator's operating point, and the
* transient fallback needs a path to ground at every node: 1 pS a node.
.option rshunt=1e12

.param tap_balance = 0.6
.param tap_sigma   = 0
.param tap_sample  = 100n
.param schmitt_on  = 0

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

VDD   vdd 0 {vdd}
VREFS vref_source 0 {vref}
RREF  vref_source vref 10k

VPDIN pd_in 0 0
XPDB  pdb pd_in vdd 0 sg13g2_inv_1
XPD   pd pdb vdd 0 sg13g2_inv_1

* The tap falls 2 mV through its balance point in 100 us, with gaussian
* noise in series. RTAP stands for the divider's source resistance at the
* tap (35 x 28 / 63 units of 20.6 kOhm).
VRAMP  tap_ramp 0 dc {tap_balance} ac 1
+      pwl(0 {tap_balance + 1m} 10u {tap_balance + 1m} 110u {tap_balance - 1m} 120u {tap_balance - 1m})
VNOISE tap_noise tap_ramp dc 0 trrandom(2 {tap_sample} 0 {tap_sigma} 0)
RTAP   tap_noise vtap 320k

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

XBIAS    vdd 0 pd pdb vbn run               tolrail_bias
XPAIR    vdd 0 vtap vref vbn pd pdb out1    tolrail_pair
XSTAGE2  vdd 0 out1 vbn vref pd pdb run out2 tolrail_stage2
XSCHMITT vdds 0 out2 comp                   tolrail_schmitt
* The trigger stays unpowered through the balance sweep, because a sweep
* through its fold has no continuous solution and Newton fails there.
VSCH     vdds 0 {schmitt_on * vdd}
XCVTAP   vtap 0 cparasitic c=10f
XCOUT1   out1 0 cparasitic c=5f
XCOUT2   out2 0 cparasitic c=5f
XLOAD1   comp_load1 comp vdd 0 sg13g2_inv_1
XLOAD2   comp_load2 comp vdd 0 sg13g2_inv_1

.control
* balance: the tap voltage that puts OUT2 at half of VDD
dc VRAMP 0.590 0.610 20u
let half_supply = v(vdd)[0] / 2
meas dc balance find v-sweep when v(out2)=half_supply
set balance_value = $&balance
alterparam tap_balance = $balance_value
alterparam schmitt_on = 1
reset

* gain and bandwidth from the tap to OUT2 at the balance point
ac dec 20 1 100meg
let gain_db = db(v(out2))
meas ac gain_low find gain_db at=1
let corner_db = gain_low - 3
meas ac bandwidth when gain_db=corner_db fall=1
let gain = 10^(gain_low / 20)
let sample = 1 / (4 * bandwidth)
set gain_value = $&gain
set sample_value = $&sample

* output noise over the same band, referred to the tap by the gain
noise v(out2) VRAMP dec 20 1 100meg
setplot noise2
let tap_noise = onoise_total / $gain_value
set noise_value = $&tap_noise
echo "gain = $gain_value"
echo "tap_noise_v = $noise_value"
echo "tap_balance_v = $balance_value"

* the sample time of the injected noise puts its band near the comparator's
alterparam tap_sigma = $noise_value
alterparam tap_sample = $sample_value
reset

save v(vdd) v(comp) v(tap_ramp)
tran 10n 120u
set wr_singlescale
set wr_vecnames
wrdata chatter.dat v(vdd) v(comp) v(tap_ramp)
.endc

.end
