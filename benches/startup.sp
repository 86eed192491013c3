tolrail startup bench
* ---------------------------------------------------------------------------
* startup.sp  bias start-up from PD release and from a supply ramp
* ---------------------------------------------------------------------------

.include ../cells/tolrail_bias.spice

* ---------------------------------------------------------------------------
* PD release at the corner supply
* ---------------------------------------------------------------------------

VSUPPD  vdd_pd  0  {vdd}
VPDINPD pdin_pd 0  pwl(0 {vdd} 5u {vdd} 5.001u 0)
XINV1PD pdb_pd  pdin_pd vdd_pd 0 sg13g2_inv_1
XINV2PD pd_pd   pdb_pd  vdd_pd 0 sg13g2_inv_1
XBIASPD vdd_pd  0 pd_pd pdb_pd vbn_pd run_pd tolrail_bias

* VBN loads of the core (tail, replica and sink copies, wire) and the RUN load
XLD1PD  vdd_pd  vbn_pd 0 0 sg13_lv_nmos w=2u l=2u
XLD2PD  vdd_pd  vbn_pd 0 0 sg13_lv_nmos w=2u l=2u
XLD3PD  vdd_pd  vbn_pd 0 0 sg13_lv_nmos w=2u l=2u
XLD4PD  vdd_pd  vbn_pd 0 0 sg13_lv_nmos w=2u l=2u
XWIREPD vbn_pd  0 cparasitic c=10f
XLDRPD  vdd_pd  run_pd vdd_pd vdd_pd sg13_lv_pmos w=0.15u l=1u

* reference current, one unit copy with its drain at the tail's level
XCOPYPD dcopy_pd vbn_pd 0 0 sg13_lv_nmos w=2u l=2u
VAMPD   vdrain dcopy_pd 0

* ---------------------------------------------------------------------------
* Supply ramp 0 to 1.2 V in 20 us, PD held low
* ---------------------------------------------------------------------------

VSUPRP  vdd_ramp  0 pwl(0 0 1u 0 21u 1.2)
VPDINRP pdin_ramp 0 0
XINV1RP pdb_ramp  pdin_ramp vdd_ramp 0 sg13g2_inv_1
XINV2RP pd_ramp   pdb_ramp  vdd_ramp 0 sg13g2_inv_1
XBIASRP vdd_ramp  0 pd_ramp pdb_ramp vbn_ramp run_ramp tolrail_bias

XLD1RP  vdd_ramp  vbn_ramp 0 0 sg13_lv_nmos w=2u l=2u
XLD2RP  vdd_ramp  vbn_ramp 0 0 sg13_lv_nmos w=2u l=2u
XLD3RP  vdd_ramp  vbn_ramp 0 0 sg13_lv_nmos w=2u l=2u
XLD4RP  vdd_ramp  vbn_ramp 0 0 sg13_lv_nmos w=2u l=2u
XWIRERP vbn_ramp  0 cparasitic c=10f
XLDRRP  vdd_ramp  run_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=0.15u l=1u

XCOPYRP dcopy_ramp vbn_ramp 0 0 sg13_lv_nmos w=2u l=2u
VAMRP   vdrain dcopy_ramp 0

VDRAIN  vdrain 0 0.3

.control
save v(vdd_pd) v(pd_pd) v(vdd_ramp) i(vampd) i(vamrp)
tran 10n 30u 0 20n
let iref_pd = i(vampd)
let iref_ramp = i(vamrp)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd_pd) v(pd_pd) iref_pd v(vdd_ramp) iref_ramp
.endc

.end
