* ---------------------------------------------------------------------------
* tolrail_stage2.spice  PMOS gain stage, replica-biased sink, start-up pull-up
* ---------------------------------------------------------------------------

.subckt tolrail_stage2 VDD VSS OUT1 VBN VREF PD PDB RUN OUT2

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
* Sink and start-up pull-up
* ---------------------------------------------------------------------------

* four units at four times the diode current: 0.45 uA, and 0.61 uA with
* OUT2 at half of VDD at typical through the units' output conductance
XMS1   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u
XMS2   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u
XMS3   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u
XMS4   OUT2  sg    foot  VSS  sg13_lv_nmos  w=2u    l=2u

* the long sink leaks more than this switch, which breaks it in power-down
XMF    foot  PDB   VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u

* Holds OUT2 high, and so COMP low, whenever the bias loop is stopped: RUN
* is low until the start-up sense sees VBN. It is off whenever the loop
* runs, so it takes no share of the sink and adds no offset.
XMU    OUT2  RUN   VDD   VDD  sg13_lv_pmos  w=0.15u l=1u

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

* 1.5 MOhm in five units into the smallest MIM cap and the sink gates,
* 0.11 pF in all: about 0.2 us at typical and 0.3 us at slow with the
* diode's 1/gm, long enough for OUT1 to settle before the sink turns on
* when the bias starts. It is no longer, because the sink gate sits in
* weak inversion and must come within a few tens of millivolts of its
* final level before OUT2 falls, and only the copy current charges it.
XRC1   nb    sf1   VSS       rhigh          w=0.5u  l=100u
XRC2   sf1   sf2   VSS       rhigh          w=0.5u  l=100u
XRC3   sf2   sf3   VSS       rhigh          w=0.5u  l=100u
XRC4   sf3   sf4   VSS       rhigh          w=0.5u  l=100u
XRC5   sf4   sg    VSS       rhigh          w=0.5u  l=100u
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
