=====================================
tolrail design notes
=====================================

Each design failure met while building the macro is kept here with its
cause and its fix. Figures name the bench and corner that showed them.

1. Bias
=======

1.1 Slow start-up through a switched pull-up
--------------------------------------------

The first start-up branch switched the gates of its long pull-up stack with
PD. At PD release the long channels had to form through the stack itself,
the inner nodes swung far below VSS in simulation, and start-up took
0.78 us at typical and 1.8 us at slow. The gates of the stack now sit at
VSS and a short PMOS switch below the stack is opened by PD, so the
channels are already formed when PD falls (startup bench, 0.21 us at
typical).

1.2 Gate leakage of the always-on pull-up
-----------------------------------------

With its gates at VSS the pull-up stack is on in power-down too, and its
gate leakage of about 0.32 nA/um2 at ff 105 C gave 10.9 nA with four
devices of 50 um, above the 10 nA share of the bias. Three devices of
48 um, with the injector moved onto the branch node that sits at 0 V in
power-down, gave 7.9 nA. A diode-connected stack with a precharged sense
node had no such leakage, but took about 5 us to recover from a stopped
loop at slow and did not run at 0.6 V, so it was dropped.

1.3 PMOS branch switch cut the loop at low supply
-------------------------------------------------

A PMOS in series with the eight-unit branch, opened in power-down, left too
little headroom at slow: the loop stopped below 1.06 V (0.060 uA at
1.0 V). An NMOS switch gated by PDB replaced it and keeps the loop running
down to 0.7 V at slow.

2. Comparator
=============

2.1 Gain spread over the corners
--------------------------------

The unit NMOS of the pair (with its halo implant) gives the first stage a
gain of only about 30. A long second-stage PMOS in moderate inversion then
gave a gain from the tap to OUT2 of 851 to 1883 over the corners, because
its gm/Id falls from 24/V to 9/V. Each second-stage finger is now a long
top device over a minimum-length drain device: the top sets the current,
so the balance point tracks the mirror, and the short device sets the
output conductance. The gain is 626 to 684 (scratch AC runs at typical,
slow and fast).

2.2 Offset drift with a short second stage alone
------------------------------------------------

A short PMOS alone in the second stage gave 2 to 10 mV of systematic
offset over the corners, because short and long PMOS thresholds move
differently with process and temperature. The long top device of each
finger fixed it (offset -0.81 to +0.27 mV at the balance point).

2.3 Slow detection from a large second stage
--------------------------------------------

Matching the second stage to the mirror unit put about 1 pF on OUT1, and
the mirror's output device in triode added gate-drain capacitance while
OUT1 sat high, so detection took 1.0 to 1.7 us at slow. Smaller finger tops
and two mirror fingers a side instead of three brought the response to a
29 mV tap step to 0.33 us at slow.

2.4 Replica branch starved at slow
----------------------------------

Two stacked PMOS diodes in the replica left its current copy 0.12 V of
headroom at slow. The copy's cascode now takes its gate from the replica's
source node.

2.5 Sink against the gain stage
-------------------------------

At mid-rail the sink carried 35 percent more than four times its diode
current, so the gain stage beat it only by 1.4 to 2.0 instead of at least
2. Five gain fingers over a one-third-finger replica give 2.66 to 4.12.

2.6 Pull-up gate leakage in power-down
--------------------------------------

With its gates at VSS the 90 um2 pull-up drew 22 nA of gate tunnelling
current at fast in power-down, and the comparator 29.5 nA in all. Its gates
now sit on PD, which is at VSS whenever the block is on, and the comparator
draws 7.2 nA in power-down at fast.

2.7 False good on a slow ramp at slow
-------------------------------------

On a VDD ramp at slow COMP read good from 0.55 to 0.74 V, because OUT1 can
only reach the tail level and nothing lifted OUT2 yet. A 7 x 7 um MIM
capacitor from VDD to OUT2 makes OUT2 follow the rail while the stage is
off.

2.8 Slow wake from a 1 us sink filter
-------------------------------------

With 0.86 MOhm and 0.94 pF on the sink gate, COMP rose 6.4 us after PD fell
at slow, because only the 42 nA copy current charges the filter. The filter
is now 2.7 MOhm and 73 fF, about 0.35 us at typical and 0.5 us at slow,
shorter than the 1 us of the plan. The bias-from-zero and VDD-ramp checks
still hold OUT2 high while the bias starts (scratch runs at the three
corners), and the wake bench gives 6.25 us at slow.

2.9 PGOOD of an unpowered macro at -40 C
----------------------------------------

The chain bench at slow counted 74 errors, all in the first 7.4 us of the
supply ramp, where VDD is below 0.45 V and PGOOD sat at 0.11 to 0.15 V
against the bench's floor of 50 mV; typical and fast counted none. The
receiver of PGOOD is powered from the chip side, and its gate current
(2.6 pA at ss -40 C with PGOOD near 0 V, from a DC run of the kit inverter)
lifted the PGOOD node while no device of the macro conducted. A sixteen
times wider PGOOD pull-down lowered it only to 0.103 V, because at -40 C
its leakage at zero gate voltage is far below that gate current.

A passive pull-down now conducts with VDD at 0 V: six rhigh units of
0.5 um by 90 um in series from PGOOD to VSS, about 1.5 MOhm at typical and
2.3 MOhm at wcs and -40 C, which hold the receiver's gate current to a few
microvolts. It draws about 0.8 uA while PGOOD is high and nothing in
power-down, where PGOOD is low.

2.10 Divergence in the stage-2 pull-up stack
--------------------------------------------

The pull-up that held OUT2 high with the bias stopped was 60 PMOS of
10 um in series, and its inner nodes sat next to OUT2, which swings at
every trip. In the transient trip bench, 11 of 100 slow mismatch runs
stopped with "timestep too small" at the Schmitt switch; on the failing
sample, the same deck with the stack removed ran to its end. The stack is
replaced by one PMOS of 0.15 um by 1 um gated by a run flag of the bias
block: an inverter on the start-up sense node, whose output (RUN) is low
while the loop is stopped and high once it runs or in power-down. The
pull-up is therefore strong while the bias is missing and off in normal
operation, where it no longer takes a share of the sink or moves the
offset. The ramp bench at slow (50 samples) and the startup and headroom
benches at slow still meet their rows with it. Removing the stack lowered
the failures of that run to 7 of 100 but did not end them (section 4.7).

2.11 Kickback into the shared reference
---------------------------------------

VREF reaches the gates of the pair and the replica (about 0.1 pF) through
the chip reference's 10 kOhm. Each tap switch and Schmitt edge kicks it
through the pair's tail: 0.41 mV at the falling trip at typical. Every
regulator's monitor shares that reference, so one macro's trip would
disturb the others. A MIM capacitor of 20 um by 20 um (about 0.6 pF) at
the core's VREF pin cut the kick to 0.07 mV in the same run, and the pin
settles in 6 ns.

3. Schmitt trigger
==================

3.1 Narrow-width effect
-----------------------

With 0.15 um NMOS the upper threshold did not follow the width of XM3,
because the threshold of a 0.15 um device differs from that of a wide one
in this kit. Every NMOS of the trigger is now 0.3 um wide or more.

3.2 Hand thresholds off by 70 to 80 mV
--------------------------------------

Equations 5-25 and 5-26 of the Schmitt-trigger section of "Chapter 5,
Comparator" assume square-law devices that are off below VT. Here XM2 and
XM5 already conduct below VT, so the simulated thresholds lie 70 to 80 mV
inside the hand values (schmitt bench, typical: VH 0.698 V against
0.778 V, VL 0.398 V against 0.328 V). The ratios k1/k3 and k4/k6 were set
from the equations and then trimmed on the simulated thresholds. The
deflection estimates 5-37 and 5-38 predict that a wider XM2 or XM5 moves
the thresholds outwards, while simulation moves them inwards, so they
were used only to keep XM2 and XM5 well above XM1 and XM4.

4. Simulation
=============

4.1 Devices beyond the model's length range
-------------------------------------------

The first cuts used PMOS of 48 um (bias start-up) and 75 um (stage-2
pull-up), while the kit's PSP card states a valid range of L from 0.13 to
10 um. With them the macro's transient stopped with "timestep too small" at
fast events (the 50 ns dip, the Schmitt trigger's switch). Both stacks are
now made of 10 um devices with the same total length, and the core then
runs through the whole chain sequence.

4.2 NaN with the kit-cell logic on VDDL
---------------------------------------

With the blanking logic as kit cells behind the VDDL header, the chain,
wake and supply benches stopped with "timestep too small" at CLK edges,
at PD release and at the Schmitt trigger's switch; ngspice's debug output
showed the solution turning to NaN. The kit's PSP model in Verilog-A has
no voltage limiting, and ngspice retries a failed step of a compiled model
from the last Newton iterate rather than from the last accepted point. A
single long step across a switching event (10 ns, set by the charge
tolerance of 1e-13 C, which is far above the 1 fC of a logic node) let
Newton push a leakage-held stack node inside the clock gate to tens of
volts, and VDDL, an unknown behind the header, ran away with it; every
retry then started from NaN. An instrumented copy of the kit's model,
compiled in a scratch folder, showed the divergence iteration by
iteration, and the model evaluated cleanly at the last accepted point.
With a charge tolerance of 1e-16 C (below one logic node's charge) and a
1 ns step limit in the three benches that run the kit-cell logic, the
chain runs to its end at tt 27 C, ss -40 C and ff 105 C (786 s, 1042 s and
845 s), and the PGOOD edges agree to 0.1 ns across step settings of 1 ns
and 2 ns and the KLU solver. Neither setting changes the circuit.
The chain bench, whose 120 us took up to 20 minutes at slow with the
1 ns limit and then ran out of its time in a full sign-off run, now uses a
2 ns limit; the wake and supply benches keep 1 ns.

4.3 Trip read through the first-stage lag
-----------------------------------------

A VDD ramp of 1 mV/us across the falling window read the falling trip
1.3 mV low at typical, because OUT1 leaves its rail slowly near the balance
point. A slower ramp would have broken the 5 s a run that the mismatch runs
need. The trip bench now sweeps VDD quasi-statically by DC sweeps, down and
then up, each starting where one state alone exists.

4.4 Operating point of the core
-------------------------------

In a full sign-off run, 67 of the 300 mismatch runs of the trip bench and
the slow runs of the trip, chatter and ramp benches stopped with "Transient
op failed". Plain Newton, gmin stepping and, at slow, source stepping all
fail on the core's operating point, so ngspice falls back to a transient
operating point, which then also failed in some samples. A conductance of
1 pS from every node to ground (rshunt of 1e12 Ohm, at most 0.3 nA over
the whole macro at 1.32 V) let the fallback finish in the nominal slow
trip, chatter and headroom runs and two slow ramp samples tried next,
though not in one chatter mismatch sample, and the slow trip run fell
from 105 s to 16 s with the same trip figures (1.07825 V and 1.11125 V).
It still stops in 7 of the 300 trip mismatch runs (section 4.5).

The cause was traced in scratch decks. Plain Newton turns to NaN on any
stack of three or more PMOS in series, whatever their size (one segment of
the stage-2 pull-up at typical shows it), because the kit's PSP model has
no voltage limiting; the pull-up and start-up stacks hold 59 and 13 such
inner nodes. Gmin stepping then stalls at a fold of the PGOOD and tap
select loop (with the select driven by a source it completes at typical),
and source stepping at slow lands on the loop's middle state. A nodeset of
all 124 inner nodes made plain Newton converge at typical, fast and six
slow mismatch samples, and showed the transient operating point unsettled
at slow: the stage-2 finger nodes read 1.21 V against 0.13 V and OUT2 was
off by up to 1.2 mV. That nodeset fits one state at one supply and would
have to be regenerated after every change, so it was not adopted. The trip
figures are read from sweep points after the first, each a Newton solution
from the last, so the unsettled first point does not enter them. The AC
and noise points of the chatter bench still start from the fallback.

4.5 Trip bench on the unstable middle solution
----------------------------------------------

With rshunt in place, slow mismatch sample 4 of the trip bench started its
falling sweep with PGOOD at 0.54 V and COMP between the rails. The tap
select closes a positive loop, so beside the two states there is an
unstable middle solution, which the operating point found. Each sweep now
starts from a .nodeset of PGOOD and COMP in the state that alone is stable
at its first point (1.13 V good, 1.05 V bad). Six samples at each corner
then gave falling trips of 1.0753 to 1.0868 V. In the full sign-off run
that followed, 12 of the 303 trip runs still gave no value. In two the
falling sweep started on the middle solution all the same, because dynamic
gmin stepping carries the operating point away from the nodeset. In three
the rising sweep, at the end of the low branch, jumped to the middle
solution (PGOOD at 0.535 V, just under half of VDD) instead of the high
one. In seven ngspice's transient fallback stopped with "timestep too
small". A transient trip bench, which cannot rest on an unstable solution,
was tried on the failing sample: at a 0.25 mV/us ramp it needed a 100 ns
step limit to cross the trip without the NaN of section 4.2, and took 27 s.
The falling_trip_mismatch row therefore stays open. A trip run takes 5 to
18 s on a loaded machine (typical 9.8 s, fast 4.9 s, slow 18.3 s, each run
alone while a sign-off run used five cores), against the review's aim of
5 s.

4.6 Trip bench on a transient from 0 V
--------------------------------------

The trip bench now measures both trips on one transient. The core powers
up from 0 V with uic, so no operating point of the tap-select loop is
solved, holds at 1.14 V, and VDD then falls at 0.3 mV/us from 1.098 V to
1.062 V and rises at the same rate from 1.096 V to 1.132 V. A trip is read
only if PGOOD starts the ramp at its rail, crosses half of VDD once and
reaches the other rail within 2 mV of VDD after the crossing, so a PGOOD
that stops between the rails (the middle solution) gives no figure; a
tcltest case holds PGOOD at 0.49 of VDD after the falling trip and must
fail.

The ramp lag was measured at slow on the nominal sample with rates of
0.125, 0.25, 0.5 and 1 mV/us: the falling trip read 1.07799, 1.07768,
1.07713 and 1.07628 V, about 2.0 mV lower for each mV/us, and the rising
trip about 2.4 mV higher for each mV/us. At 0.3 mV/us the lag is 0.6 mV
falling and 0.7 mV rising, under the 1 mV of the error budget. A run
takes 4 to 9 s on one core, depending on the corner and the load of the
machine.

4.7 Newton divergence at the Schmitt switch
-------------------------------------------

In the transient trip bench, and in the chain bench at ff and -40 C just
after the dip to 1.0 V, ngspice stopped with "timestep too small" with
trouble at node vref. Saved waveforms up to the failure showed the
Schmitt trigger starting to regenerate each time (COMP leaving its rail,
node N falling), while vref itself had not moved. vref is the first free
node in the matrix, so ngspice names it once the Newton solution has
turned to NaN everywhere (section 4.2); the resistor models then warn of
voltages beyond their vmax. The failures did not depend on rshunt (with
and without it the chain stopped at 36.37 us), and a step limit of 100 ns,
trapezoidal integration or removing the stage-2 pull-up stack each cured
one failing sample without curing the next: with gear and a 100 ns limit
2 of 100 slow mismatch runs failed, with trapezoidal integration 1 of 100.

The inner nodes N and P of the Schmitt trigger carry only their junction
and overlap capacitance in the schematic, well under 1 fF, while the
drawn block puts about 1.7 fF of wiring on each (its extraction). With
2 fF added on N and P in scratch copies, the three failing slow mismatch
samples and the chain at ff and -40 C ran to their ends. The fix is
therefore the drawn core itself, whose extraction carries that wiring,
and the rows that run the whole core are now judged on it.

4.8 A crossing counted twice
----------------------------

The crossing search in the measurement package counted a sample lying
exactly on the level as a crossing and then counted the next sample on
the far side again, because it skipped the zero when it kept the last
sign. The synthetic trip ramp, whose PGOOD passes half of VDD on a sample,
showed it as two falling crossings. A sample on the level now counts as
above it, and a test holds a waveform that touches the level to one
crossing.

4.9 Trip mismatch runs that stop short
--------------------------------------

The falling_trip_mismatch row needs a value from each of its 300 runs.
Three attempts are recorded, each with the share of runs that gave none:

1. DC sweeps down and up (the first bench, section 4.5): 12 of 300, five
   on the tap-select loop's middle solution and seven in ngspice's
   transient fallback.
2. The transient bench of section 4.6 on the schematic core, 100 slow
   samples: 11 of 100 with gear integration and a 250 ns step limit, 7 of
   100 once the stage-2 pull-up stack was gone (section 2.10), 2 of 100
   with a 100 ns limit, and 1 of 100 with trapezoidal integration and the
   100 ns limit.
3. The same bench (trapezoidal, 100 ns) on the extracted core, in a full
   sign-off run: 9 of 300 (3 at typical, 4 at slow, 2 at fast), each with
   "timestep too small" at a Schmitt edge or, once, on the power-up ramp.
   The extraction's wiring on the trigger's inner nodes did not end them.
   Rerun by hand, the nine decks ran to their end with gear integration,
   with a 50 ns limit and with the KLU solver, and one sample (typical 12)
   gave the same falling trip within 0.01 mV in all three (1.07691 V) and
   a rising trip within 0.04 mV. The circuit is therefore sound at those
   points, and the failure is ngspice's Newton iteration turning to NaN
   (section 4.7). Each of those settings failed other samples instead: KLU
   failed 3 of the first 258 runs that it repeated, so no setting tried
   ends every run.

In the full sign-off run after the shield of section 6.7 and the shorter
sink filter, 2 of 300 runs failed in the same way (slow sample 100, fast
sample 3). The 298 that ended give mean less and plus three sigma from
1.0691 V to 1.0900 V over the three corners (sigma 2.83, 2.85 and 2.78 mV
at typical, slow and fast), inside the specification's limits. Sigma is
0.4 to 0.6 mV above that of the earlier run below. The seeds now fall on a
netlist with four fewer devices, and the cause of the difference was not
traced.

In the clean-clone CI run of 6b09c9b, with the trip bench running on past
its windows (section 8.3), 6 of 300 runs failed in the same way (typical
samples 52, 90 and 97, slow samples 5, 40 and 85), each at a trip: four
on the falling ramp between 1.074 and 1.080 V and two on the rising ramp
at 1.114 V. The 294 that ended give mean less and plus three sigma from
1.0690 V to 1.0900 V (sigma 2.86, 2.88 and 2.77 mV at typical, slow and
fast). Whether the longer ramp or the chance of the draw raised the count
from 2 to 6 was not traced.

In the earlier run, the 291 runs that ended give a falling trip of mean
1.07885 V and sigma 2.36 mV at typical, 1.07702 V and 2.41 mV at slow, and
1.08131 V and 2.21 mV at fast. Mean less and plus three sigma span 1.0698 V to
1.0879 V over the three corners, inside the specification's 1.055 V to
1.105 V, and every single run lies between 1.0688 V and 1.0862 V. The row
stays open with these figures, because a run that gives no value fails it.

5. Benches
==========

5.1 Corner supply in fixed-level benches
----------------------------------------

signoff refuses a bench whose row is judged at corners of different
supply unless the deck uses the corner supply. The specification fixes
the watched rail's levels in the trip, delay, wake and chain benches, so
the rail itself cannot follow the corner. The receiver of PGOOD, which
sits on the chip side, is now fed from the corner supply, and the PD
release of the startup bench runs at the corner supply, for which the
specification gives no level.

5.2 Chatter bench powered the comparator down
---------------------------------------------

The first chatter deck fed PD from the corner supply through two
inverters, so the comparator under test sat in power-down. PD is now held
low.

5.3 Early PGOOD read from the valid edge
----------------------------------------

The first wake measurement ended its window at the valid edge's 10 percent
crossing, so the foot of the edge itself read as early PGOOD (0.059 of VDD
at typical, with no glitch present). The window now ends at the last
sample within 2 percent of VDD, and a clean-edge case guards it.

5.4 Balance sweep through the Schmitt fold
------------------------------------------

After the sink filter was shortened, the chatter bench at typical stopped
giving a value: the DC sweep that finds the balance failed at a point past
it, where gmin stepping, source stepping and the transient fallback all
failed, and ngspice's error lines fail the run. The sweep carries the
Schmitt trigger through its switching point, a fold with no continuous
solution, and which point Newton reaches there depends on the netlist
order. The trigger now sits on its own supply source, held at 0 V for the
balance sweep and set to VDD before the AC, noise and transient analyses.
The balance (0.59972 V), gain (696.8) and tap noise (63.3 uV) at typical
came out as before, without an error line.

6. Layout
=========

6.1 Magic's GDS of rhigh
------------------------

Magic writes rhigh without EXTBlock and nSD, and its GDS holds nothing
else that tells rhigh from rppd. Without the two layers LVS found no
rhigh at all while DRC passed, because the deck then saw no resistor to
check. layout/gds_layers.py adds both over every cell whose name starts
with the generator's rhigh prefix (EXTBlock alone over rppd), 0.18 um
beyond the body and its heads as the kit's PCell draws them, so the core
must keep the generator's device cells as cells.

6.2 Generator vias and small contacts
-------------------------------------

The FET generator's own vias fail M2.b and M2.d on short devices, so
every block turns them off and draws its own via stacks. The contacts
left alone then fail the 0.09 um2 Metal1 minimum area (M1.d), and on
0.13 um devices drain, gate and source lie only 0.255 um apart: pads are
widened or moved out on Metal1 bridges before the drop to Metal2. On the
long narrow devices (0.15 um by 8 to 10 um) the source and drain pads sit
0.11 um from the gate contact strips, so straps leave the devices away
from them.

6.3 Placement by bounding box
-----------------------------

magic::gencell places a device's bounding-box corner at the box, not its
origin, and needs a box in batch mode. Each device cell is generated once
and its copies are placed with getcell at a set box corner, which puts
the cell origin exactly there. Resistors are placed by their centre,
because the rhigh cell's outline includes a well layer 0.31 um beyond its
guard ring.

6.4 MIM top plates
------------------

The generator's TopMetal1 lies inside the Metal5 bottom plate, so no
TopVia1 can land under it. Each top plate leaves on a TopMetal1 tab to a
Metal5 island at least 0.3 um from the plate, with Via4 and Via3 stacked
below; a lone stacked-via pad is 0.4 um square for the minimum area of
Metal2 to Metal4.

6.5 Coupling found in the extractions
-------------------------------------

In the first pair layout the INN track lay next to OUT1 (2.6 fF against
0.4 fF on the INP side); a grounded Metal3 track between the input and
output tracks cut it to 0.96 fF, against 0.80 fF on the INP side. In the
bias, PD beside VBN coupled 3.2 fF until the tracks were reordered
(0.48 fF). In stage 2, RUN beside OUT1 coupled 1.1 fF and nb beside sg
2.6 fF; moving RUN above the VDD rail and swapping the sg and foot tracks
gave 0.15 fF and 0.31 fF.

6.6 Core floorplan
------------------

Stage 2, with its nine 100 um filter units upright, is 48.5 um by
102.4 um and would have made the core about 164 um tall beside the pair.
It is placed turned about its diagonal, which puts the filter along the
top and every input pin on the edge that faces the routing channel. Two
Metal1 errors came from a VSS strap ending 0.16 um from the divider's
dummy resistor heads, and two Via1 errors from doubled VSS vias on the
Schmitt trigger's 1 um strap; both were moved.


6.7 PD beside PGOOD in the channel
----------------------------------

The chain bench at slow counted two errors on the first drawn core, at
8.2 us on the supply ramp. With VDD at 0.49 V and the output stage in weak
inversion, PGOOD sat near 1.5 mV until PD rose, and then reached 57 mV
against the bench's floor of 50 mV. The PD and PGOOD buses ran side by side
on Metal5 across the channel for 215 um, 0.7 um apart, and their risers
at the right edge 1 um apart: 18.5 fF between the two nets in the
extraction. With that capacitance moved to VSS in a scratch copy of the
extracted netlist, PGOOD stayed below 4 mV. The PGOOD bus now runs on the
divider side of a VSS shield on Metal5, and the two risers are 2.2 um
apart. The coupling is 1.27 fF.

7. Benches on the extracted core
================================

7.1 PD release read on the supply ramp
--------------------------------------

On the extracted core the first full sign-off run gave wake_up 14 to
17 us and power_down_current_stretch 151.7 nA at typical. The wake and
supply benches ramp VDD from 0 V with PD high, and the PD buffer, now
loaded by the extracted PD wiring, lagged below half of VDD for the first
0.6 us of the ramp. The figures took that as PD's fall, so wake_up counted
from 0.03 us and the power-down window lay on the ramp's charging current.
Both figures now count from PD's fall once VDD is within 2 percent of its
final level, and a tcltest case with a lagging PD on the ramp holds it.
Re-read from the same runs, wake_up is 5.25, 6.75 and 4.25 us at typical,
slow and fast, and the power-down current 5.4 nA at typical and 47.0 nA
at fast.

7.2 Wake margin at slow
-----------------------

wake_up at slow was 6.75 us on the extracted core against 6.25 us on the
schematic, short of the 0.5 us margin to 7.0 us. Saved nodes of the slow
wake run showed the bias running 0.1 us after PD falls and OUT1 at its
rail after 0.9 us, while the sink gate, in weak inversion, crept towards
its final 0.264 V through the nine-unit filter, so OUT2 only crossed the
Schmitt trigger's lower threshold and COMP rose 2.97 us after PD. Eight
CLK edges later PGOOD rose at 6.75 us.

The filter now has five units (1.5 MOhm at typical) in place of nine. In
a scratch copy of the slow wake run with four units shorted in the
extracted netlist, COMP rose at 2.18 us and PGOOD at 5.75 us; with six
shorted, at 1.83 us. Five units keep more of the delay that holds the
sink back while the bias starts on a ramp (finding R3). After the change
was drawn, the full sign-off run gave wake_up 4.75, 5.75 and 4.25 us at
typical, slow and fast, wake_low at most 0.018 of VDD, and a largest
Schmitt output of 2.7e-4 of VDD over the 50 slow ramp samples of
low_voltage_yield. With the clock in any phase, PGOOD at slow comes at most
4.0 us after COMP, that is by 6.2 us.

7.3 Run time of the chain bench
-------------------------------

With the extracted core, the chain bench at slow did not finish within its
40 minutes in the full sign-off run, and typical and fast took about
22 minutes each while other work shared the machine. The whole run took
62 minutes of wall time. The rusage of a 30 us piece of the chain at
typical showed 2023 circuit equations, most of them the internal nodes of
the kit's MOS models, and nearly as much time in factoring the matrix with
Sparse as in loading it. The same piece with KLU took 133 s against 222 s
for the same 26,000 accepted steps. The whole chain with KLU took 627 s
at typical and 630 s at slow, run alone, and its PGOOD edges lay within
0.03 ns of those of the Sparse run of the CI at typical. KLU cut one slow
ramp sample from 90 s to 25 s and the slow wake run from 1070 s to 152 s,
whose COMP and PGOOD edges lay within 0.5 ns of the Sparse run's.
The chain, wake, supply, delay and ramp benches now ask for KLU. The trip
bench keeps Sparse, whose failing mismatch samples are recorded in
section 4.9. A scratch run of the chain at slow with KLU on the first
drawn core ran to its end with two errors (section 6.7). The full
sign-off run of the macro after the fix took 18 minutes, the chain about
10 minutes a corner, with no error at typical, slow or fast.

7.4 Crossing runs
-----------------

The crossing runs are tabled in doc/crossings.rst. They were made again
on commit b986d30, after the shield of section 6.7 and the five-unit
filter of section 7.2, and now include the ramp bench, whose case the
shorter filter bears on: its largest Schmitt output between 0.7 V and
1.05 V of VDD is at most 1.7e-4 of VDD at the five crossings. The chain
bench ran to its end with 0 errors at ff and -40 C on the extracted core,
the case in which the first whole chain stopped with "timestep too small"
(finding D3), and at ss and 105 C. The supply bench feeds the core from
the corner supply, and at the three crossings with VDD at 1.08 V that
supply lies below the rising trip (1.112 V), so PGOOD never rises and the
bench has no enabled window to measure; this is the monitor working, not
a miss of a row, and the power-down current there is not measured. The
stretch row for the power-down current (20 nA, given at typical) reads
47.1 nA with ff devices and wcs passives, as at the fast corner. The gain
from the tap to OUT2 leaves the plan's 500 to 1000 at ss and 105 C (377)
and at ff and -40 C (1219), while the chatter bench still counts exactly
one edge at both. With five filter units the chatter bench's bandwidth
from the tap to OUT2 is 17 to 29 percent higher at the crossings than
with nine (1.94e5 against 1.55e5 Hz at ss and 105 C), and the tap noise
that it injects 4 to 5 percent higher, at the same low-frequency gain.
The likely path is the sinks' gate-drain capacitance, through which OUT2
moves the sink gate that the filter holds; this was read from the two
tables and not simulated apart.

8. Model and its benches
========================

8.1 Taps read at the crossing
-----------------------------

The first model bench read the upper tap at the instant PGOOD crossed half
of VDD and gave ratios of 0.547 and 0.545 at typical in place of 0.555 and
0.539, with offsets of -9.2 and +5.9 mV. The ratios still gave the right
falling trip (fall_error_mv 0.51 mV), because the offset absorbed the
error, but they were not the divider's. While PGOOD switches, the tap
select shares the charge of VTAP and the pair's gates with the tap it
connects, and the divider node, at about 300 kOhm, takes longer than a
microsecond to recover. The ratio is now read 1 us before each crossing,
where the tap is quiet, and the offset is that ratio times VDD less VREF
at the crossing. The ratios are then 0.5553 and 0.5394 and the offsets
-0.43 and -0.03 mV at typical.

8.2 Trapezoidal integration at wake-up
--------------------------------------

With trapezoidal integration, as in the trip bench, the model bench
stopped at fast with "timestep too small" on node vref 0.33 us after PD
fell, as the comparator woke. The bench now uses the configuration's Gear
integration and ran at typical, slow and fast.

8.3 Trips outside the trip bench's windows
------------------------------------------

The first circuit fault planned for the model moved the lower tap one
unit down, to a rising trip of 1.146 V. The trip bench then gave no
figure, because its supply rose only to 1.14 V, so PGOOD never rose
before the falling ramp, and the bench stopped with an error rather than
a missed row. Its windows (1.062 to 1.098 V and 1.096 to 1.132 V) lay
inside the specification's range for the falling trip, so every trip
outside the range read as a missing edge. The supply now starts from
1.16 V and runs on at 1 mV/us past each window, to 1.045 V and 1.155 V.
The figures of the clean core at typical are unchanged (1.0792 V and
33.5 mV), and the fault reads 68.1 mV of hysteresis, a missed row.

8.4 Fault by the common-centroid pattern
----------------------------------------

Moving a tap by flipping one letter of the divider's unit pattern, with
the netlist generator moved to match, failed LVS: the routing of the row
assumes the pattern's shape, and the flipped pattern joined two units in
each section (24 and 34 units in series in the layout against 26 and 36
in the netlist). The planted fault instead moves the lower tap's riser to
the next connection of the string, which passed DRC and LVS.

8.5 The model clears itself from an unknown PGOOD
-------------------------------------------------

The model selects its tap ratio with a conditional on PGOOD. While PGOOD
is unknown at time zero, SystemVerilog gives 0.0 for that choice, so the
comparator reads low after the detection delay and clears the blanking
logic with no PD or COMP from the testbench. A model-level simulation
therefore cannot show a missing clear, and the reset test applies its
clears of the model at 100 ns, ahead of that delay. Its runs of the logic
alone, RTL and gate netlist, start from unknown flops with no such help.

8.6 Kit cell models in Icarus
-----------------------------

Icarus 13 rejects the kit's Verilog cell models ("sorry: ifnone with an
edge-sensitive path is not supported", 68 entries). tools/logic.tcl writes
a copy without those specify entries into its work folder. Every path
delay in the models is 0.0, so the function is unchanged, and the flops
and the clock-gate latch still start unknown, as the reset test needs.

9. Logic flow
=============

9.1 Load on DONE
----------------

The SDC's first output load on DONE, 20 fF, lay below the real load of
about 28 fF: 20.1 fF of extracted core wiring, the macro's 5 fF wire and
about 2.9 fF of gate, the last estimated from the kit's oxide thickness
and the W and L of the two transistors on DONE. The flow bench, which
compares the two, stopped with an error. The bound is now 40 fF, and the
slacks did not change in their fourth digit.

9.2 Enabled current with the routed netlist
-------------------------------------------

With the flow's final netlist in place of the Yosys netlist, the supply
bench read 3.19 uA enabled at typical in place of 2.71 uA, and 5.45 nA in
power-down, unchanged. The routed netlist holds 11 sg13g2_buf_4 of the
clock tree and hold repair and 3 port buffers. The tree ahead of the clock
gate keeps toggling at 2 MHz once DONE is set, which is the likely share;
this was not separated by simulation.

9.3 Run time of the chain with the routed netlist
-------------------------------------------------

With the flow's routed netlist of the logic (30 cells, 11 of them
sg13g2_buf_4) the chain bench took about 21 minutes a corner in the
clean-clone CI runs of 6b09c9b and ff20e85, against about 10 minutes with
the Yosys netlist, and the whole CI run 32 minutes against its aim of 30.
Listing the benches with the transistor logic first in the configuration
did not change the order in which signoff started them: the 300 trip
samples still ran first, and the chain started about eight minutes in.
The run time stays as it is.

