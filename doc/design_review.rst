=====================================
tolrail design review
=====================================

1. Findings
===========

The findings of the design review of the plan are listed below in the
project's terms. Each carries a failing case worked by hand, the fix that
the design now carries, and the row, bench or run that covers it. The
severity is that of the unfixed case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A slow noisy crossing with the tap held. With an undegenerated two-stage
       gain of 10^4 or more, the Schmitt window of about 0.3 V at OUT2 shrinks
       to tens of microvolts at the tap, below the pair and divider noise, so
       COMP toggles many times. At ff 105 C the thresholds close the window
       further.
     - The gain from the tap to OUT2 is held between 500 and 1000 at every
       corner. The window referred to the tap must exceed six times the tap
       noise from .noise, and the Schmitt window is checked at slow and fast.
     - no_chatter row (chatter bench, noise from .noise of the same chain);
       schmitt bench prints the thresholds beside the hand values.
   * - R2
     - high
     - PD low and VDD between 0.55 and 0.75 V, on a ramp or on a collapse that
       stops there, at ff 105 C and ss -40 C. The bias runs, but the stage-2
       PMOS cannot beat the sink with OUT1 at the tail node, so COMP reads good
       and PGOOD rises after eight clocks at 0.7 V.
     - The sink is biased from a replica branch (stage-2 PMOS diode over a
       VREF-gated copy of the INN device over a tail copy), so it conducts only
       once the stage-2 PMOS can win by a factor of 2.
     - low_voltage_yield (ramp bench, 50 samples, slow); chain bench sag held
       at 0.65 V (function rows).
   * - R3
     - high
     - VDD ramp at ss -40 C, and PD release at 1.2 V. Tail and sink start
       together from VBN. The sink pulls OUT2 below VL with far less charge than
       OUT1 needs to turn stage 2 on, so COMP pulses good for 0.1 to 0.5 us.
     - The sink gate follows its bias through an RC filter, so OUT1 settles
       before the sink turns on. The filter was first about 1 us and is now
       0.2 us at typical and 0.3 us at slow (finding D4).
     - low_voltage_yield; wake_low; chain bench with PD toggled during the
       ramp.
   * - R4
     - medium
     - falling_trip_mismatch at fast. The pair at 8 um2 a device, the missing
       divider sheet mismatch and a header that grows from 0.2 to 0.45 percent
       of the string at bcs 105 C put the upper edge at 1.103 V of 1.105 V.
     - Pair of at least 16 um2 a device, divider units of w = 2 um, header at
       most 0.1 percent of the string at fast 105 C, random terms added as RSS
       in the budget.
     - falling_trip and falling_trip_mismatch at every corner.
   * - R5
     - medium
     - tail_saturation at VDD 1.0 V, slow -40 C. PGOOD is low, so the tap sits
       at 0.540 V, OUT1 bottoms and each side carries half the tail. The tail
       source sits at VTAP less VGS at half the tail, 41 mV below the first
       estimate.
     - VGS at full tail current at most 0.48 V at slow -40 C with body effect.
       The headroom bench holds the tap at tap_lo with VREF through 10 kOhm.
     - tail_saturation row.
   * - R6
     - medium
     - CI on 8 cores. A trip run with the logic in d_cosim, CLK edges and a
       ramp slow enough for 1 mV of lag takes 25 to 50 s, so 300 mismatch runs
       take 16 to 31 minutes alone.
     - The trip bench runs the core alone with DONE held high, so PGOOD
       follows COMP and no clock runs. It ramps fast to the window and slowly
       across it.
     - Trip bench run time and the CI wall time in the README.
   * - R7
     - medium
     - Chain bench with the logic in d_cosim. Verilator flops start at a set
       value and keep their state, and the bridges drive fixed levels, so a
       PGOOD glitch from the power-gated logic waking at random cannot show.
     - Chain, wake and supply benches run the synthesised kit-cell netlist on
       VDDL behind its header and decap. d_cosim stays in the delay and ramp
       benches. The chain bench toggles PD during the ramp.
     - function_typical and function rows.
   * - C1
     - high
     - Slow corner, -40 C, PGOOD high. VDD falls to 0.3 V in 50 ns and stays
       there for 10 us. Bias, tail and stage 2 barely conduct at 0.3 V and the
       pull-up on OUT2 has too little gate drive, so OUT2 stays low, COMP and
       DONE keep their good state and PGOOD sits at VDD. Nothing forces the
       blanking when VDD returns.
     - A collapse detector in the always-on block. A reservoir capacitor
       follows VDD through a weak switch. When VDD falls fast below it, a
       sense device raises a node from the reservoir that pulls PGOOD low and
       holds COMP low, which clears the logic.
     - Chain bench, fast fall to 0.3 V held for 10 us (function rows). A
       core-only run at slow, -40 C, with DONE tied high, showed the case on
       a copy without the detector's two pull-downs: PGOOD stayed at 0.300 V,
       equal to VDD, for the whole 10 us. With them PGOOD was below 0.1 mV
       from 1 us after the fall.

2. Findings on the first whole chain
====================================

The netlists, benches and full sign-off run of the first whole chain were
read against the specification, and the benches were run again at other
points of the specification's ranges. Each failing case is listed below
with the fix that the design now carries and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Chain bench at slow, -40 C. With VDD below 0.45 V no device of the
       macro conducts, and the powered receiver's gate current holds PGOOD
       at 0.11 to 0.15 V against the bench's rule of 10 percent of VDD or
       50 mV. 74 errors at slow.
     - Six rhigh units in series from PGOOD to VSS (about 1.5 MOhm at
       typical), which conduct with VDD at 0 V. They cost about 0.8 uA while
       PGOOD is high. The bench's rule is unchanged.
     - function row at slow (chain bench).
   * - D2
     - high
     - Trip bench by DC sweeps of the bistable tap-select loop. 12 of 300
       mismatch runs gave no value, five on the loop's middle solution.
     - Both trips are read on one transient that powers the core up from
       0 V and ramps at 0.3 mV/us across each window (lag 0.6 mV falling and
       0.7 mV rising at slow). A ramp whose PGOOD stops between the rails
       gives no trip. The stage-2 pull-up stack of 60 PMOS is replaced by one
       PMOS gated by a run flag of the bias.
     - falling_trip_mismatch (300 runs); tcltest case trip-middle.
   * - D3
     - high
     - Chain bench at ff, -40 C stops with "timestep too small" at 36.4 us,
       trouble at node vref.
     - The solution turned to NaN as the Schmitt trigger began to
       regenerate; vref is only the first free node that ngspice names. The
       trigger's inner nodes carried no wiring capacitance in the
       schematic. The rows that run the whole core now run its extraction,
       which carries about 1.7 fF on each. A 0.6 pF MIM at the VREF pin
       also cuts the kick into the shared reference from 0.41 to 0.07 mV.
     - Chain bench at ff, -40 C on the extracted core (crossings table).
   * - D4
     - medium
     - Wake-up at slow: 6.25 us of 7.0 us on the schematic, and extraction
       adds capacitance on the wake path.
     - The sink-gate filter, which set most of the analog part, has five
       rhigh units in place of nine. COMP rises about 2.2 us after PD at
       slow in place of 3.0 us, and wake_up at slow is 5.75 us on the
       extracted core (design notes, section 7.2).
     - wake_up at slow, extracted core.
   * - D5
     - low
     - The measurement package exported a worst-of-corners procedure that
       no bench or figure used.
     - It now picks the least and greatest corner in the corner table of
       a sign-off run (tools/results.tcl), which the README's table uses.
     - tcltest cases results-extremes-forward and results-extremes-reverse.

3. Findings on the run flag, pull-down and VREF capacitor
=========================================================

The replacement of the stage-2 pull-up stack by a run flag, the passive
PGOOD pull-down and the VREF capacitor were read and simulated again in a
separate run that was given the design alone, on the schematic core
before it was drawn. The ramp, sag, wake, PD-pulse and stopped-bias cases gave no false
COMP or PGOOD and no extra current. Two cases failed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - Chain bench on the schematic core without wire loads: "timestep too
       small" at the Schmitt edge of the dip at typical (36.38 us) and of
       the sag at slow (97.94 us). PGOOD was right up to the stop. A 1 ns
       step limit or the old wire loads let slow finish with 0 errors.
     - The rows now run the extracted core, whose wiring the schematic
       lacked. On it the chain runs to its end with 0 errors at typical,
       slow, fast, ss 105 C and ff -40 C; at slow it first ran out of its
       40 minutes, and finishes in about 10 minutes with KLU (design
       notes, section 7.3).
     - function_typical and function rows; crossings table.
   * - E2
     - low
     - The core had lost its estimated wire loads while its schematic was
       still simulated (detection delay at slow 0.523 us against 0.575 us
       with the loads).
     - The core now has its layout key in both configurations, so every
       row that instantiates it runs its extraction.
     - Run folders whose netlist starts "tolrail_core, extracted by Magic".
