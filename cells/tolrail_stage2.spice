* ---------------------------------------------------------------------------
* tolrail_stage2.spice  PMOS gain stage, replica-biased sink, pull-up
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Pull-up segment, six 10 um PMOS in series
* ---------------------------------------------------------------------------

.subckt tolrail_stage2_pullup TOP BOTTOM G B
XM1    p1     G  TOP  B  sg13_lv_pmos  w=0.15u l=10u
XM2    p2     G  p1   B  sg13_lv_pmos  w=0.15u l=10u
XM3    p3     G  p2   B  sg13_lv_pmos  w=0.15u l=10u
XM4    p4     G  p3   B  sg13_lv_pmos  w=0.15u l=10u
XM5    p5     G  p4   B  sg13_lv_pmos  w=0.15u l=10u
XM6    BOTTOM G  p5   B  sg13_lv_pmos  w=0.15u l=10u
.ends tolrail_stage2_pullup

.subckt tolrail_stage2 VDD VSS OUT1 VBN VREF PD PDB OUT2

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------

* Each finger is a long top device over a minimum-length drain device. The
* top sets the current, so the balance VSG tracks the pair's mirror over
* the corners. The short device sets the output conductance through DIBL,
* whose gm/gds stays near 25 over temperature, so the gain from the tap
* holds between 620 and 690 at every corner. The tops are small because
* their gates load OUT1, whose slew sets the detection delay.
XMA1T  ma1   OUT1  VDD   VDD  sg13_lv_pmos  w=0.5u  l=1u
XMA1B  OUT2  OUT1  ma1   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMA2T  ma2   OUT1  VDD   VDD  sg13_lv_pmos  w=0.5u  l=1u
XMA2B  OUT2  OUT1  ma2   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMA3T  ma3   OUT1  VDD   VDD  sg13_lv_pmos  w=0.5u  l=1u
XMA3B  OUT2  OUT1  ma3   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMA4T  ma4   OUT1  VDD   VDD  sg13_lv_pmos  w=0.5u  l=1u
XMA4B  OUT2  OUT1  ma4   VDD  sg13_lv_pmos  w=1u    l=0.13u
XMA5T  ma5   OUT1  VDD   VDD  sg13_lv_pmos  w=0.5u  l=1u
XMA5B  OUT2  OUT1  ma5   VDD  sg13_lv_pmos  w=1u    l=0.13u

* Couples OUT2 to VDD. On a supply ramp OUT2 then follows VDD while every
* current in the stage is still too small to set it, so COMP stays low.
XCUP   VDD   OUT2            cap_cmim       w=7u    l=7u

* ---------------------------------------------------------------------------
* Sink and pull-up
* ---------------------------------------------------------------------------

* four units at four times the diode current: 0.45 uA, and 0.61 uA with
* OUT2 at half of VDD at typical through the units' output conductance
XMS1   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u
XMS2   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u
XMS3   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u
XMS4   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u

* the long sink leaks more than this switch, which breaks it in power-down
XMF    foot  PDB   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u

* 600 um of channel in series: about 8 nA, at most 3.4 % of the sink over
* the corners, so a missing bias leaves OUT2 high. The kit's PSP card is
* valid to L = 10 um, so the stack is 60 devices of 10 um in ten segments.
* The gates sit on PD, which is at VSS whenever the block is on. In
* power-down they go to VDD, because 90 um2 of thin oxide with VDD across
* it draws 22 nA of gate current at fast; OUT2 is then held high by the
* gain stage.
XMU1   VDD   u1    PD  VDD  tolrail_stage2_pullup
XMU2   u1    u2    PD  VDD  tolrail_stage2_pullup
XMU3   u2    u3    PD  VDD  tolrail_stage2_pullup
XMU4   u3    u4    PD  VDD  tolrail_stage2_pullup
XMU5   u4    u5    PD  VDD  tolrail_stage2_pullup
XMU6   u5    u6    PD  VDD  tolrail_stage2_pullup
XMU7   u6    u7    PD  VDD  tolrail_stage2_pullup
XMU8   u7    u8    PD  VDD  tolrail_stage2_pullup
XMU9   u8    u9    PD  VDD  tolrail_stage2_pullup
XMU10  u9    OUT2  PD  VDD  tolrail_stage2_pullup

* ---------------------------------------------------------------------------
* Replica branch
* ---------------------------------------------------------------------------

* A third of a gain-stage finger (three times the top length, a third of
* the drain width) at half the tail current. At its gate voltage the five
* fingers carry 2.7 to 4.1 times the sink, so the sink never outruns them.
XMR1T  mr1   ra    VDD   VDD  sg13_lv_pmos  w=0.5u  l=3u
XMR1B  ra    ra    mr1   VDD  sg13_lv_pmos  w=0.33u l=0.13u

* copy of the INN side, gated by VREF
XMNRA  ra    VREF  rc    VSS  sg13_lv_nmos  w=2u    l=2u
XMNRB  ra    VREF  rc    VSS  sg13_lv_nmos  w=2u    l=2u
XMNRC  ra    VREF  rc    VSS  sg13_lv_nmos  w=2u    l=2u
XMNRD  ra    VREF  rc    VSS  sg13_lv_nmos  w=2u    l=2u

* tail copy, two units in series for half the tail current
XMTRA  rc    VBN   rm    VSS  sg13_lv_nmos  w=2u    l=2u
XMTRB  rm    VBN   rf    VSS  sg13_lv_nmos  w=2u    l=2u
XMFR   rf    PDB   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* ---------------------------------------------------------------------------
* Copy into the sink diode
* ---------------------------------------------------------------------------

* The short drain device makes the copy depend on its VSD, so a cascode
* gated from rc (VREF less one NMOS VGS) keeps that VSD within 0.3 V of
* the replica's.
XMM1T  mm1   ra    VDD   VDD  sg13_lv_pmos  w=0.5u  l=3u
XMM1B  mx    ra    mm1   VDD  sg13_lv_pmos  w=0.33u l=0.13u
XMMC   nb    rc    mx    VDD  sg13_lv_pmos  w=1u    l=4u

XMD    nb    nb    VSS   VSS  sg13_lv_nmos  w=2u    l=2u

* ---------------------------------------------------------------------------
* Sink gate filter
* ---------------------------------------------------------------------------

* 2.7 MOhm into the smallest MIM cap and the sink gates, 0.11 pF in all:
* 0.35 us at typical and 0.5 us at slow with the diode's 1/gm, long enough
* for OUT1 to settle before the sink turns on when the bias starts. It is
* kept under 1 us because only the copy current charges this node, so at
* slow a larger cap delays COMP at wake beyond 3 us after PD falls.
XRC    nb    sg    VSS       rhigh          w=0.5u  l=900u
XCC    sg    VSS             cap_cmim       w=7u    l=7u

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------

* ra goes to VDD, which turns the replica and copy PMOS off; nb and the
* filter node go to VSS
XMCA   ra    PDB   VDD   VDD  sg13_lv_pmos  w=0.15u l=0.5u
XMCN   nb    PD    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMCG   sg    PD    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u

.ends tolrail_stage2
