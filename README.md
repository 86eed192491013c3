# tolrail

tolrail is a brown-out and power-good monitor hard macro for the 1.2 V core
rail, in IHP SG13G2 with sg13_lv devices. It is powered from the rail it
watches. PGOOD falls when VDD drops below its falling trip, set for
1.080 V, and rises again about 34 mV higher, after a blanking time of
eight CLK cycles (figures in section 2). In power-down the
divider, bias and comparator draw no static current and the blanking logic
sits behind its own supply header.

## 1. Block diagram

The analog core (the box drawn with double lines) is laid out in Magic and
simulated from its extraction. The blanking logic stays a netlist of kit
standard cells.

```
 ╔═ tolrail_core (drawn) ═══════════════════════════════════════════════════════╗
 ║ VDD ─┬─ header ─ divider (63 rhigh units) ─ tap select ─ VTAP                ║
 ║      │                                                   │                   ║
 ║ VREF ┼─ 0.6 pF ───────────────────── pair ─ OUT1 ─ stage 2 ─ OUT2 ─ Schmitt ─╫─ COMP
 ║      │    bias ─ VBN ─────────────────┘          │                           ║
 ║      │      └─ RUN (loop stopped) ─ OUT2 pull-up ┘                           ║
 ║ PD ──┴─ always-on: PD buffer, VDDL header and decap, collapse detector,      ║
 ║         PGOOD = DONE and COMP and not PD, passive pull-down ─────────────────╫─ PGOOD
 ╚═════════════════════════════════════════════════════════════════════════════╝
   CLK ─── logic on VDDL: synchroniser, 3-bit counter, clock gate ─ DONE ─ core
           PGOOD drives the tap select (high picks the 35/63 tap)
```

The blocks are hand-written SPICE subcircuits in `cells/`, one a file
(`tolrail_divider.spice` is written by `cells/tolrail_divider.tcl`). Each
block has a Magic Tcl script in `layout/` that draws it from the kit's
device generators, and `layout/tolrail_core.tcl` places and wires the six.
The blanking logic is SystemVerilog in `rtl/`, run in ngspice as a
Verilator model (d_cosim) or as a netlist of kit standard cells. The
netlist is the final Verilog of the stock OpenROAD flow (`flow/`), read by
Yosys and written as SPICE by `flow/spice_netlist.tcl`.

## 2. Results

The datasheet (`doc/datasheet.rst`) gives every figure with its limit,
the model and its agreement, the logic's bench and flow, and the plots.
The table below holds the figures of the clean-clone CI run of commit
6b09c9b (`.ci/run` with an empty HOME, 26 December 2026), read from
`build/signoff/tolrail/spec/values.csv`, the trip bench's run folders and
the command benches' logs. Rows marked "extracted" ran the core's
extraction with the flow's netlist of kit cells for the logic; signoff
labels those rows "on the schematic" because the benches also hold kit
cells simulated from their SPICE. Rows marked "block" ran a block's own
schematic, "model" the real-number model, and "logic" the logic's
benches and flow. A dash means that the specification does not give the
row at that corner.

| row | typ | slow | fast | limit | netlist |
|-----|-----|------|------|-------|---------|
| falling_trip (V) | 1.0792 | 1.0775 | 1.0815 | 1.055 to 1.105 | extracted |
| falling_trip_mismatch, mean less and plus 3 sigma (V) | 1.0707 to 1.0879 | 1.0690 to 1.0863 | 1.0734 to 1.0900 | 1.055 to 1.105 | extracted, 294 of 300 runs |
| hysteresis (mV) | 33.5 | 34.3 | 33.0 | 20 to 45 (stretch 25 to 35) | extracted |
| no_chatter (edges) | 1 | 1 | 1 | exactly 1 | block |
| low_voltage_yield (of VDD, worst of 50) | - | 2.7e-4 | - | at most 0.10 | extracted |
| tail_saturation (mV) | - | 274.7 | - | at least 80 | block |
| detection_delay (us) | 0.41 | 0.70 | 0.24 | at most 2.0 | extracted |
| wake_up (us) | 4.75 | 5.75 | 4.25 | at most 7.0 | extracted |
| wake_low (of VDD) | 0.013 | 0.008 | 0.019 | at most 0.10 | extracted |
| bias_startup_pd (us) | 0.22 | 0.28 | 0.18 | at most 3.0 | block |
| bias_startup_ramp (us) | 0.004 | 0.007 | 0.018 | at most 3.0 | block |
| enabled_current (uA) | 3.19 | - | - | at most 8 | extracted |
| power_down_current (nA) | 5.45 (stretch) | - | 47.1 | at most 100 (stretch 20 at typ) | extracted |
| function (errors) | 0 | 0 | 0 | 0 | extracted |
| model_agreement (mV) | +0.40 | +0.46 | +0.37 | -4 to +4 | model against extracted |
| logic_bench (failures) | 0 | - | - | 0 | logic |
| logic_reset (unknown outputs) | 0 | - | - | 0 | logic |
| flow_violations | 0 | - | - | 0 | logic |
| flow setup and hold slack at slow (ns) | 398.70 and 0.275 | - | - | at least 0 | logic |
| flow setup and hold slack at fast (ns) | 399.44 and 0.117 | - | - | at least 0 | logic |
| core_falling_trip (V), analog configuration | 1.0792 | 1.0775 | 1.0815 | 1.055 to 1.105 | extracted |

The falling trip over mismatch is open because 6 of its 300 runs stopped
in ngspice (design notes, section 4.9). The flow's slacks are those of
OpenSTA on the final layout with one corner's Liberty loaded at a time and
a 5 percent derate. Every planted fault (four in all) was caught in the
same run. The Schmitt thresholds at typical are VH 0.697 V and VL 0.398 V
against hand values of 0.778 V and 0.328 V (`signoff sim
signoff/tolrail.toml schmitt --corner typ` on commit bbd6f55, block
schematic). The crossing runs are in `doc/crossings.rst`.

## 3. Layout

The core measures 314.5 um by 109.8 um (34,532 um2). The divider runs
along the bottom as one row of 67 rhigh units: the units of the two tap
sections are interleaved in a mirror pattern about the unit between the
taps, which sits at the centre, so that both sections share one centroid,
and two dummy units close each end. The bias, input pair and second stage
stand in a row above a routing channel, with the Schmitt trigger in a
corner of the second stage and the always-on block with its two 28 um MIM
capacitors beside the divider. The input pair (D A B B A A B B A D) and
its PMOS mirror (D A B B A D) are interdigitated with dummies, and the
bias's eight-unit branch is placed common-centroid about its reference
diode (D A A A A R A A A A D). Top-level wiring uses Metal4 and Metal5,
with a VSS shield on Metal5 between the PGOOD and PD buses.

![Layout of the core](doc/tolrail_core_layout.png)

The picture is written by `layout/render.py` from the core's GDS. In the
clean-clone CI run of commit e2735e6 the kit's KLayout deck found no DRC
error, LVS matched the schematic, signoff gave the
area above, and the project's own rule script (`layout/rules.py`) measured
LU.b (farthest N+ point 10.75 um from a substrate tie) and the wide-metal
spacing of Metal1 to Metal5 and TopMetal2 with no error.

## 4. Tools

The project needs these tools on the machine:

| tool | use |
|------|-----|
| `signoff` | sign-off of every specification row (`signoff help`) |
| ngspice 45 with OSDI | every bench |
| Verilator, through `ngspice vlnggen` | d_cosim model of the logic |
| Yosys with read_slang | reads the flow's netlist for the SPICE writer |
| Icarus Verilog 13 | model, logic bench and reset test |
| OpenROAD flow scripts under `$FLOW_HOME`, OpenROAD, KLayout | place and route of the logic, its slack |
| Magic 8.3 | layout of the core from the kit's device generators |
| Python 3 with the `klayout` module | GDS layer step, own rule script, layout picture |
| Tcl 8.6 with tcltest and tcllib | measurements, tests, netlist writer |
| Python 3 with matplotlib, outside CI | datasheet plots (`make plots`) |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells, Magic technology |

`signoff` is the project's sign-off. The last line of its report is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, with its reason.
signoff runs the kit's KLayout DRC deck and Magic and netgen for LVS and
extraction itself.

## 5. Commands

```
make            # build the Verilator model, and the logic's kit-cell netlist through the flow
make flow       # run the stock OpenROAD flow of the logic under build/flow
make logic_bench  # logic bench and reset test in Icarus
make layout     # draw the core in Magic and write build/layout/tolrail_core.gds
make extract    # signoff extract of the core (build/extracted/tolrail_core.spice)
make rules      # own LU.b and wide-metal spacing measurement on the core's GDS
make sim        # run the chain bench at typical and print its figures
make test       # tcltest and rule-script tests, rules, then signoff run on every configuration
make crossings  # outside CI: each block's shortest bench at the crossing corners
make plots      # outside CI: datasheet plots from typical runs and the last sign-off run
```

CI runs `.ci/run`, which installs what is missing and calls `make test`.
The run of `.ci/run` on a clean clone of commit ff20e85, with an empty
HOME on this machine's 8 cores, took 1928 s (32 minutes) for `make test`
and ended in SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn
core. Every row's figure equals that of the run of 6b09c9b in section
2, and the same six trip samples gave no figure. The chain bench, with the flow's
routed netlist of the logic, took about 21 minutes a corner and sets the
run's length, since signoff starts it after the 300 trip samples, about
eight minutes in, although the configuration lists it first. The run on
a clean clone of 6462be0, after the model bench began replaying the trip
bench's VDD, took 1940 s with the same figures. The chain,
wake, supply, delay and ramp benches use the KLU solver.

## 6. Files

The repository is laid out by the kind of source.

| folder | content |
|--------|---------|
| `cells/` | block subcircuits, the core and the macro netlists |
| `rtl/` | blanking logic, clock gate and d_cosim wrapper |
| `model/` | real-number SystemVerilog model of the macro |
| `benches/` | ngspice decks, SystemVerilog testbenches, the crossings and plots configurations |
| `layout/` | Magic scripts of the blocks and the core, GDS layer step, rule script, renderer |
| `tools/` | Tcl measurement package, post script, model, logic and flow benches, tables, plot script |
| `tests/` | tcltest files, the rule-script tests, synthetic cases and planted faults |
| `flow/` | OpenROAD flow configuration, SDC and the kit-cell netlist writer |
| `signoff/` | configurations, the specification's limits and the pending list |
| `doc/` | datasheet and its plots, design review table, design notes, crossings table |
