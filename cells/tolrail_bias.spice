* ---------------------------------------------------------------------------
* tolrail_bias.spice  beta-multiplier bias with start-up
* ---------------------------------------------------------------------------

.subckt tolrail_bias VDD VSS PD PDB VBN RUN

* ---------------------------------------------------------------------------
* Beta multiplier, K = 8
* ---------------------------------------------------------------------------

* reference diode, the unit device of every VBN copy
XM1   VBN  VBN  VSS  VSS  sg13_lv_nmos  w=2u    l=2u

* eight units, weak inversion
XM2A  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u
XM2B  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u
XM2C  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u
XM2D  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u
XM2E  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u
XM2F  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u
XM2G  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u
XM2H  D2   VBN  SR   VSS  sg13_lv_nmos  w=2u    l=2u

* n Ut ln8 = 73 mV over 4 x 80 kOhm, 0.23 uA a branch at typical
XR1   SR   R1   VSS       rhigh         w=1u    l=54u
XR2   R1   R2   VSS       rhigh         w=1u    l=54u
XR3   R2   R3   VSS       rhigh         w=1u    l=54u
XR4   R3   VSS  VSS       rhigh         w=1u    l=54u

* PMOS mirror, VSG about 0.43 V
XM3   VBP  VBP  VDD  VDD  sg13_lv_pmos  w=2u    l=4u
XM4   VBN  VBP  VDD  VDD  sg13_lv_pmos  w=2u    l=4u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

XM5   VBN  PD   VSS  VSS  sg13_lv_nmos  w=0.15u l=0.13u
XM6   VBP  PDB  VDD  VDD  sg13_lv_pmos  w=0.15u l=0.5u

* XM7 opens the XM2 branch while VBP is held at VDD, because XM2 is long
* and would leak more than 100 nA through the resistor at fast. An NMOS
* with its gate at VDD keeps the loop working down to 0.7 V at slow.
XM7   VBP  PDB  D2   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
XM8   D2   PD   VSS  VSS  sg13_lv_nmos  w=0.15u l=0.13u

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* Weak pull-up, about 40 nA at typical: 140 um of channel as 14 devices,
* because the kit's PSP card is valid to L = 10 um only. The gates stay at
* VSS, so the channels are already formed when PD falls; switching these
* gates instead delays the start-up by microseconds. Gate leakage of the
* stack in power-down is about 7 nA at fast.
XM9A  SU1  VSS  VDD  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9B  SU2  VSS  SU1  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9C  SU3  VSS  SU2  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9D  SU4  VSS  SU3  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9E  SU5  VSS  SU4  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9F  SU6  VSS  SU5  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9G  SU7  VSS  SU6  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9H  SU8  VSS  SU7  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9I  SU9  VSS  SU8  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9J  SU10 VSS  SU9  VDD  sg13_lv_pmos  w=0.15u l=10u
XM9K  SU11 VSS  SU10 VDD  sg13_lv_pmos  w=0.15u l=10u
XM9L  SU12 VSS  SU11 VDD  sg13_lv_pmos  w=0.15u l=10u
XM9M  SU13 VSS  SU12 VDD  sg13_lv_pmos  w=0.15u l=10u
XM9N  SD   VSS  SU13 VDD  sg13_lv_pmos  w=0.15u l=10u
XM10  SS   PD   SD   VDD  sg13_lv_pmos  w=0.15u l=0.5u

* VBN sense, sinks up to one reference current
XM11  SS   VBN  VSS  VSS  sg13_lv_nmos  w=2u    l=2u
XM12  SS   PD   VSS  VSS  sg13_lv_nmos  w=0.15u l=0.13u

* injector, pulls VBP low through XM7 while the loop is off; on D2 it sees
* no drain voltage in power-down and does not leak
XM13  D2   SS   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------------------
* Run flag
* ---------------------------------------------------------------------------

* RUN is low while the loop is stopped (SS high) and high once it runs or in
* power-down, where XM12 holds SS low. Stage 2 lifts OUT2 with it. Short
* NMOS and a 0.5 um PMOS: the NMOS is the off device in power-down.
XM14  RUN  SS   VDD  VDD  sg13_lv_pmos  w=0.15u l=0.5u
XM15  RUN  SS   VSS  VSS  sg13_lv_nmos  w=0.15u l=0.13u

.ends tolrail_bias
