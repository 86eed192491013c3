* ---------------------------------------------------------------------------
* tolrail_always_on.spice  PD buffer, logic header, PGOOD gate
* ---------------------------------------------------------------------------

.subckt tolrail_always_on VDD VSS PD DONE COMP PDB VDDL PGOOD

* ---------------------------------------------------------------------------
* PD buffer
* ---------------------------------------------------------------------------

* PD high leaves the PMOS off, so L 0.5 um for leakage
XMPDP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u
XMPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Logic header and decap
* ---------------------------------------------------------------------------

* W 4 um: 30 mV drop at the 50 uA edge peaks of the counter; L 0.5 um for
* 3 nA off leakage at ff 1.32 V 105 C
XMHDR VDDL PD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
* 28 x 28 um: 1.18 pF typical, 1.06 pF at bcs
XCDEC VDDL VSS cap_cmim w=28u l=28u

* ---------------------------------------------------------------------------
* PGOOD gate
* ---------------------------------------------------------------------------

* NAND3 of DONE, COMP and PDB. The PDB device sits at the foot and is
* minimum length, so it is the off NMOS of every path in power-down.
XMGP1 pgb DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMGP2 pgb COMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMGP3 pgb PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMGN1 pgb DONE gn1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMGN2 gn1 COMP gn2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMGN3 gn2 PDB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PGOOD stays low whenever any input is low or unpowered. Its PMOS is off in
* power-down, so L 0.5 um.
XMOP PGOOD pgb VDD VDD sg13_lv_pmos w=2u l=0.5u
XMON PGOOD pgb VSS VSS sg13_lv_nmos w=1u l=0.13u

* Passive pull-down, the only path to VSS while VDD is below every
* threshold. The receiver's gate current (2.6 pA at ss -40 C) would lift
* an unpowered PGOOD to 0.1 V. Six units of 0.5u x 90u, about 1.5 MOhm at
* tt 27 C and 2.3 MOhm at wcs -40 C: 6 uV of lift, 0.8 uA while PGOOD is high.
XRPG1 PGOOD rpg1  VSS rhigh w=0.5u l=90u
XRPG2 rpg1  rpg2  VSS rhigh w=0.5u l=90u
XRPG3 rpg2  rpg3  VSS rhigh w=0.5u l=90u
XRPG4 rpg3  rpg4  VSS rhigh w=0.5u l=90u
XRPG5 rpg4  rpg5  VSS rhigh w=0.5u l=90u
XRPG6 rpg5  VSS   VSS rhigh w=0.5u l=90u

* ---------------------------------------------------------------------------
* Collapse detector
* ---------------------------------------------------------------------------

* A fast fall of VDD leaves the reservoir res above it. The detector then
* raises det from res, which pulls PGOOD low and holds COMP low so that the
* logic clears, while the supply is too low for any other stage to act.
* Both PMOS sit in a well tied to res, so that no junction leaks res into VDD.

* charging switch, weak so that res loses little charge before det rises
XMCHG res det VDD res sg13_lv_pmos w=0.15u l=10u
* 28 x 28 um: 1.18 pF, enough for 10 us at a few nA of leakage
XCRES res VSS cap_cmim w=28u l=28u
* sense device against a long, narrow pull-down, so det rises only once VDD
* is several hundred mV below res
XMDET det VDD res res sg13_lv_pmos w=2u l=0.5u
XMDTN det VDD VSS VSS sg13_lv_nmos w=0.15u l=8u

* pull-downs, gates at det (about res, 1 V, when VDD has collapsed)
XMPGD PGOOD det VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCPD COMP  det VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends tolrail_always_on
