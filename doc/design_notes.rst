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

2. Schmitt trigger
==================

2.1 Narrow-width effect
-----------------------

With 0.15 um NMOS the upper threshold did not follow the width of XM3,
because the threshold of a 0.15 um device differs from that of a wide one
in this kit. Every NMOS of the trigger is now 0.3 um wide or more.

2.2 Hand thresholds off by 70 to 80 mV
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

3. Benches
==========

3.1 Corner supply in fixed-level benches
----------------------------------------

signoff refuses a bench whose row is judged at corners of different
supply unless the deck uses the corner supply. The specification fixes
the watched rail's levels in the trip, delay, wake and chain benches, so
the rail itself cannot follow the corner. The receiver of PGOOD, which
sits on the chip side, is now fed from the corner supply, and the PD
release of the startup bench runs at the corner supply, for which the
specification gives no level.
