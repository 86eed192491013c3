tolrail headroom bench
* ---------------------------------------------------------------------------
* headroom.sp  tail drain-source voltage at VDD 1.0 V
* ---------------------------------------------------------------------------

.include ../cells/tolrail_bias.spice
.include ../cells/tolrail_pair.spice
.include ../cells/tolrail_stage2.spice
.include ../cells/tolrail_schmitt.spice

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

* VDD is the specification's 1.0 V, not the corner supply. It ramps up in
* 5 us so that the bias starts as it does on the rail, and the figure is
* read at the settled end of the run.
VDD   vdd 0 pwl(0 0 5u 1.0)
VVSS  vss 0 0
VREFS vref_source vss {vref}
RREF  vref_source vref 10k

* PD low and PDB high through kit inverters on the watched rail
VPDIN pd_in vss pwl(0 0 5u 1.0)
XPD   pd pd_in vdd vss sg13g2_inv_1
XPDB  pdb pd vdd vss sg13g2_inv_1

* The tap sits at tap_lo (34/63 of 1.0 V) behind the divider's source
* resistance (34 x 29 / 63 units of 20.6 kOhm). OUT1 bottoms out, so each
* side of the pair carries half the tail and the tap side sets the tail
* drain.
VTAPS tap_source vss {34 / 63}
RTAP  tap_source vtap 320k

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

XBIAS    vdd vss pd pdb vbn run               tolrail_bias
XPAIR    vdd vss vtap vref vbn pd pdb out1    tolrail_pair
XSTAGE2  vdd vss out1 vbn vref pd pdb run out2 tolrail_stage2
XSCHMITT vdd vss out2 comp                    tolrail_schmitt
XCVTAP   vtap vss cparasitic c=10f
XCVREF   vref vss cparasitic c=15f
XCOUT1   out1 vss cparasitic c=5f
XCOUT2   out2 vss cparasitic c=5f
XLOAD1   comp_load1 comp vdd vss sg13g2_inv_1
XLOAD2   comp_load2 comp vdd vss sg13g2_inv_1

.control
save v(xpair.tail) v(vss)
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata headroom.dat v(xpair.tail) v(vss)
.endc

.end
