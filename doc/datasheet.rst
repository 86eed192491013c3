==========================================
tolrail brown-out and power-good monitor
==========================================

1. Description
==============

tolrail watches the 1.2 V core rail that supplies it and drives PGOOD low
when the rail falls below 1.080 V. It is a hard macro in IHP SG13G2 with
sg13_lv devices, instanced beside every regulator on the chip. A divider of
63 rhigh units scales VDD, a continuous-time comparator holds the tap
against VREF (0.600 V), and a six-transistor Schmitt trigger squares the
slow comparator edge. PGOOD selects the tap (35/63 while PGOOD is high,
34/63 while it is low), which gives a rising trip about 33 mV above the
falling one. A blanking counter holds PGOOD low for eight CLK cycles after
the comparator and PD both release. In power-down the divider, bias and
comparator draw no static current and the logic sits behind its own
supply header, so the macro draws nanoamps.

The analog core (tolrail_core) is drawn in Magic from the kit's device
generators and simulated from its extraction. The blanking logic is
SystemVerilog, hardened with sg13g2_stdcell by the kit's stock OpenROAD
flow, and simulated in ngspice either as Verilator code (d_cosim) or as
the flow's final netlist of kit cells on the gated supply VDDL.

.. code-block:: text

    VDD ─┬─ header ─ divider (63 rhigh) ─ tap select ─ VTAP ─┐
         │                                                   pair ─ stage 2 ─ Schmitt ─ COMP
    VREF ┼─ 0.6 pF ──────────────────────────────────────────┘   │
         │   bias ─ VBN (tail, sink), RUN ─ OUT2 pull-up ─────────┘
    PD ──┴─ always-on: PD buffer, VDDL header and decap, PGOOD gate ─ PGOOD
    CLK ─── logic on VDDL: synchroniser, 3-bit counter, clock gate ─ DONE
            PGOOD drives the tap select (high picks the 35/63 tap)

2. Pins
=======

The macro has the pins below. Logic levels are referred to VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Description
   * - VDD
     - supply
     - 0 to 1.32 V
     - watched rail, supplies every block
   * - VSS
     - ground
     - 0 V
     -
   * - VREF
     - input
     - 0.600 V
     - reference, gate load and 0.6 pF only; characterised with 10 kOhm source impedance
   * - PD
     - input
     - 0 or VDD
     - power-down, active high
   * - CLK
     - input
     - 2 MHz
     - blanking clock, characterised with 1 ns edges; gated inside the macro
   * - PGOOD
     - output
     - 0 or VDD
     - high when the rail is good; low below the falling trip, while PD is high and through the wake-up window

3. Electrical characteristics
=============================

The figures below come from the sign-off run of the macro in the
clean-clone CI run of commit 6b09c9b (``.ci/run``, which calls ``make test``),
read from its values table. The corners are typical (tt, 1.20 V, 27 C),
slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs
passives), each with VREF at 0.600 V. The netlist column says what was
simulated: the extracted core with the flow's netlist of kit cells for the
logic ("extracted"), a block's own schematic ("block"), or the
real-number model ("model"). A dash means that the specification gives no
limit at that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 18 16

   * - Parameter
     - Typ
     - Slow
     - Fast
     - Limit
     - Netlist
   * - Falling trip (V)
     - 1.0792
     - 1.0775
     - 1.0815
     - 1.055 to 1.105
     - extracted
   * - Falling trip with mismatch, mean less and plus 3 sigma (V)
     - 1.0707 to 1.0879
     - 1.0690 to 1.0863
     - 1.0734 to 1.0900
     - 1.055 to 1.105
     - extracted, 294 of 300 runs
   * - Rising trip (V)
     - 1.1127
     - 1.1118
     - 1.1145
     - -
     - extracted
   * - Hysteresis (mV)
     - 33.5
     - 34.3
     - 33.0
     - 20 to 45 (stretch 25 to 35)
     - extracted
   * - Schmitt output edges on a slow noisy crossing
     - 1
     - 1
     - 1
     - exactly 1
     - block
   * - Largest Schmitt output, VDD 0.7 to 1.05 V on a 20 us ramp (of VDD, worst of 50 runs)
     - -
     - 2.7e-4
     - -
     - at most 0.10
     - extracted
   * - Tail drain-source voltage at VDD 1.0 V (mV)
     - -
     - 274.7
     - -
     - at least 80
     - block
   * - Errors of the whole-macro sequence (ramp, dip, PD, sag, collapse)
     - 0
     - 0
     - 0
     - 0
     - extracted

The falling trip over mismatch is the mean less and plus three standard
deviations of 100 runs at each corner. Stretch rows are printed by
signoff and gate nothing. The hysteresis loop at typical is plotted below
from the trip bench, whose supply falls and rises at 0.3 mV/us through
each window (``make plots``: signoff sim at typical on the cells and
benches of commit 6b09c9b, extracted core).

.. image:: hysteresis.png

The falling trip over mismatch is plotted below from the trip samples of
the same CI run. Every plot of this datasheet except the layout is
written by tools/plots.py, and the layout picture by layout/render.py.

.. image:: trip_histogram.png

4. Timing
=========

PGOOD falls within the detection delay of VDD crossing the falling trip,
with no CLK needed, because the always-on gate forms PGOOD from COMP. It
rises on the eighth rising CLK edge after the comparator and PD both
release: two edges load the release synchroniser and six more step the
counter, which is 3.5 to 4.0 us at 2 MHz. The wake-up time counts from PD
falling with VDD at 1.2 V and holds the bias start-up, the sink filter of
the comparator and the blanking. The table gives the figures of the CI
run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14 10

   * - Parameter
     - Typ
     - Slow
     - Fast
     - Limit
     - Netlist
   * - Detection delay, VDD 1.15 to 1.00 V in 50 ns to PGOOD low (us)
     - 0.41
     - 0.70
     - 0.24
     - at most 2.0
     - extracted
   * - Wake-up, PD falling to PGOOD valid (us)
     - 4.75
     - 5.75
     - 4.25
     - at most 7.0
     - extracted
   * - Largest PGOOD before its valid edge (of VDD)
     - 0.013
     - 0.008
     - 0.019
     - at most 0.10
     - extracted
   * - Bias start-up after PD falls (us)
     - 0.22
     - 0.28
     - 0.18
     - at most 3.0
     - block
   * - Bias start-up after VDD passes 1.0 V on a ramp (us)
     - 0.004
     - 0.007
     - 0.018
     - at most 3.0
     - block
   * - Blanking after release (rising CLK edges)
     - 8
     - -
     - -
     - 8
     - model and RTL

The waveforms below are those of the delay bench (VDD steps from 1.15 to
1.00 V in 50 ns) and the wake bench (PD falls at 10 us with CLK at 2 MHz),
from the plot runs named in section 3.

.. image:: waveforms.png

5. Power-down
=============

While PD is high the divider header, the bias and the comparator are off
and every path from VDD to VSS holds one off device, a PMOS of L at least
0.5 um or a minimum-length NMOS. The logic sits on VDDL behind a PMOS
header that PD opens, with at least 1 pF of MIM decap, and loses its state; the
always-on gate holds PGOOD low. The counter's clock is gated inside the
macro. The currents below come from the supply bench of the CI run of
section 3, with CLK running and the logic included.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Parameter
     - Typ
     - Fast
     - Limit
     - Netlist
   * - Enabled supply current, PGOOD high, CLK running (uA)
     - 3.19
     - -
     - at most 8
     - extracted
   * - Power-down current, PD high, CLK running (nA)
     - 5.45
     - 47.1
     - at most 100 at fast (stretch 20 at typ)
     - extracted

The plot below gives the core's supply current against VDD in a rising DC
sweep, with PD low and high, from the current bench of the plot runs
(extracted core alone, DONE held high, logic not included).

.. image:: supply_current.png

6. Real-number model
====================

model/tolrail_model.sv models the macro for chip-level simulation, with
VDD and VREF as real inputs and the macro's PD, CLK and PGOOD. It follows
the circuit's equations:

* the tap is RatioHigh x VDD while PGOOD is high and RatioLow x VDD while
  it is low, so the falling trip is (VREF + OffsetFall) / RatioHigh and the
  rising trip (VREF + OffsetRise) / RatioLow;
* the comparator reads high when the tap less VREF exceeds the offset of
  the side in use, and COMP follows it after DetectDelay as an inertial
  delay, so a dip shorter than the delay is lost as in the circuit;
* the comparator reads low while PD is high, while VDD is below VddWork,
  and for WakeTime after both release;
* the blanking is the product's RTL (rtl/tolrail_logic.sv), and PGOOD is
  COMP and DONE and not PD.

The model bench (signoff/tolrail.toml, bench model) takes every parameter
from a run of the extracted core at the corner (benches/model.sp). The
ratios are read from the divider taps, the offsets from VREF sweeps at two
rates with VDD held at each threshold, extrapolated to rate zero, the
detection delay from the 1.15 to 1.00 V step, the wake-up time from PD
falling, and VddWork from the bias reaching 90 percent of its value on a
supply ramp. The model then replays in Icarus the VDD of the trip bench's
run on the extracted core at the same corner, and its falling trip is
compared with that run's. The table gives the model bench's figures of the CI
run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Typ
     - Slow
     - Fast
     - Limit
   * - RatioHigh, upper tap over VDD
     - 0.55530
     - 0.55540
     - 0.55513
     - -
   * - RatioLow, lower tap over VDD
     - 0.53944
     - 0.53954
     - 0.53928
     - -
   * - OffsetFall, tap less VREF at the falling trip (mV)
     - -0.43
     - -1.19
     - +0.59
     - -
   * - OffsetRise, tap less VREF at the rising trip (mV)
     - -0.03
     - -0.50
     - +0.84
     - -
   * - DetectDelay (us)
     - 0.410
     - 0.703
     - 0.241
     - -
   * - WakeTime of the analog part (us)
     - 0.87
     - 2.06
     - 0.36
     - -
   * - VddWork (V)
     - 0.544
     - 0.815
     - 0.549
     - -
   * - Falling trip of the model on the trip ramp (V)
     - 1.07960
     - 1.07795
     - 1.08183
     - -
   * - Falling trip of the transistors, trip bench (V)
     - 1.07920
     - 1.07749
     - 1.08146
     - -
   * - Model less transistors, falling trip (mV)
     - +0.40
     - +0.46
     - +0.37
     - -4 to +4
   * - Model less transistors, rising trip (mV)
     - -0.42
     - -0.47
     - -0.27
     - -

7. Logic
========

The blanking logic (rtl/tolrail_logic.sv) holds a two-flop release
synchroniser, a 3-bit counter, a done flag and an integrated clock gate,
all cleared asynchronously while PD is high or COMP is low. It is hardened
by the kit's stock OpenROAD flow (``make flow``, flow/config.mk) with
sg13g2_stdcell, an SDC at 2 MHz with 1 ns input edges, the slow and fast
Liberty corners and a 5 percent derate. The flow's final netlist is the
gate view of the logic in the reset test and, written as kit-cell SPICE
on VDDL, its transistor view in the chain, wake and supply benches.

The logic bench (benches/logic_tb.sv) drives the model through 27 cases
(power-up, PD pulses of one CLK cycle and longer, COMP dropping during the
blanking, dips shorter and longer than the detection delay, CLK stopped
and restarted, collapse below the working supply) and compares PGOOD with
a reference written from the behaviour above, not from the RTL. The reset
test (benches/logic_reset_tb.sv) starts with every flop unknown, applies
PD and then COMP low, on the RTL and on the flow's netlist with the kit's
Verilog models, and counts unknown outputs. The figures below are those
of the CI run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Failures of the logic bench, 27 cases on the model (RTL and gate netlist)
     - 0
     - 0
   * - Unknown outputs of the reset test (RTL, model and gate netlist)
     - 0
     - 0
   * - Routing and DRC violations of the flow
     - 0
     - 0
   * - Worst setup slack at slow, 1.08 V and 125 C (ns)
     - 398.70
     - at least 0
   * - Worst hold slack at slow (ns)
     - 0.275
     - at least 0
   * - Worst setup slack at fast, 1.32 V and -40 C (ns)
     - 399.44
     - at least 0
   * - Worst hold slack at fast (ns)
     - 0.117
     - at least 0
   * - Cells of the final netlist (6 flip-flops, 1 clock gate, 11 sg13g2_buf_4 and 3 sg13g2_buf_1 of the tree, ports and hold repair)
     - 30
     - -
   * - Cell area in the 150 um by 150 um die (um2)
     - 595
     - -

8. Layout
=========

The analog core measures 314.5 um by 109.8 um (34,532 um2), the area
that signoff gave for the drawn core in the CI run of section 3, in which
the kit's KLayout deck found no DRC error and LVS matched the schematic.
The divider runs along the bottom as one row of 67 rhigh units. The units
of the two tap sections are interleaved in a mirror pattern about the unit
between the taps, which sits at the centre, so that both sections share
one centroid, and two dummy units close each end. The bias, input pair
and second stage stand in a row above a routing channel, with the Schmitt
trigger in a corner of the second stage and the always-on block with its
two 28 um MIM capacitors beside the divider. The input pair and its PMOS
mirror are interdigitated with dummies, and every N+ area outside a well
lies within 10.75 um of a substrate tie. Top-level wiring uses Metal4 and
Metal5, with a VSS shield between the PGOOD and PD buses. The blanking
logic is a separate block from the stock flow, 150 um by 150 um with its
power ring, of which its cells take 6 percent. The picture below is
written by layout/render.py from the core's GDS.

.. image:: tolrail_core_layout.png

9. Known limits
===============

The falling trip over mismatch is not yet signed off. In the CI run of
section 3, 6 of its 300 runs gave no figure, because ngspice stopped with
"timestep too small" at a Schmitt edge, as its Newton iteration turned to
NaN. The 294 runs that ended lie inside the limits, with mean less and
plus three sigma from 1.0690 V to 1.0900 V over the three corners, and
the row stays open in the pending list with three recorded attempts.

The other limits of the present design are listed below.

* The clock tree of the logic lies ahead of its clock gate, so CLK keeps
  part of the logic switching once PGOOD is high. The enabled current at
  typical is 3.19 uA with the routed netlist, against 2.71 uA with the
  netlist that synthesis alone gave (CI run of e2735e6). The tree is the
  likely cause of the difference, which was not separated by simulation.
* VDD is monitored only while it supplies the macro. Below about 0.55 V at
  typical and 0.82 V at slow the bias no longer holds (VddWork), and
  PGOOD is then held low by its passive pull-down and the collapse
  detector of the always-on block, not by the comparator.
* The model's lag on a ramp is its detection delay times the ramp rate,
  smaller than the circuit's, so it trips up to 0.5 mV early on the
  0.3 mV/us ramp. It carries no noise, no VREF source impedance and no
  supply current.
* ngspice's devices are silent in transient. The chatter bench injects a
  tap noise whose level is an estimate from .noise.
* The crossing corners outside sign-off (the project's crossings table,
  run on commit b986d30) leave the gain from the tap to OUT2 at 377 at ss and 105 C and
  at 1219 at ff and -40 C, outside the design's 500 to 1000, while the
  chatter bench still counts one edge at both.
