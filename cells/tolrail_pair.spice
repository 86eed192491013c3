* ---------------------------------------------------------------------------
* tolrail_pair.spice  NMOS input pair with PMOS mirror
* ---------------------------------------------------------------------------

.subckt tolrail_pair VDD VSS INP INN VBN PD PDB OUT1

* PDB is not used in this block.

* ---------------------------------------------------------------------------
* Header and mirror
* ---------------------------------------------------------------------------

* off in power-down, so L 0.5 um; 4 mV drop at the 0.64 uA tail of fast
XMH    top   PD    VDD   VDD  sg13_lv_pmos  w=1u    l=0.5u

* two 2u/8u fingers a side, 32 um2, moderate inversion (gm/Id 18/V at
* typical): 0.39 mV of input offset sigma in 60 mismatch samples at typical,
* against 1.41 mV for the pair
XMP1A  mir   mir   top   VDD  sg13_lv_pmos  w=2u    l=8u
XMP1B  mir   mir   top   VDD  sg13_lv_pmos  w=2u    l=8u
XMP2A  OUT1  mir   top   VDD  sg13_lv_pmos  w=2u    l=8u
XMP2B  OUT1  mir   top   VDD  sg13_lv_pmos  w=2u    l=8u

* ---------------------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------------------

* four 2u/2u fingers a side, 16 um2: 0.98 mV Vt sigma a side. Weak
* inversion, VGS 0.30 V at the full 0.25 uA tail at ss -40 C with the body
* effect, so the tail keeps over 0.25 V at VDD 1.0 V with the tap at 0.540 V.
XMN1A  mir   INP   tail  VSS  sg13_lv_nmos  w=2u    l=2u
XMN1B  mir   INP   tail  VSS  sg13_lv_nmos  w=2u    l=2u
XMN1C  mir   INP   tail  VSS  sg13_lv_nmos  w=2u    l=2u
XMN1D  mir   INP   tail  VSS  sg13_lv_nmos  w=2u    l=2u
XMN2A  OUT1  INN   tail  VSS  sg13_lv_nmos  w=2u    l=2u
XMN2B  OUT1  INN   tail  VSS  sg13_lv_nmos  w=2u    l=2u
XMN2C  OUT1  INN   tail  VSS  sg13_lv_nmos  w=2u    l=2u
XMN2D  OUT1  INN   tail  VSS  sg13_lv_nmos  w=2u    l=2u

* one bias unit, 0.25 uA
XMT    tail  VBN   VSS   VSS  sg13_lv_nmos  w=2u    l=2u

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------

* OUT1 low turns the stage-2 PMOS on, which drives OUT2 high. Minimum
* width keeps their leakage into OUT1 and mir near 1 nA at fast.
XMC1   OUT1  PD    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMC2   mir   PD    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMC3   top   PD    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMC4   tail  PD    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u

.ends tolrail_pair
