# tolrail

tolrail is a brown-out and power-good monitor hard macro for the 1.2 V core
rail, in IHP SG13G2 with sg13_lv devices. It is powered from the rail it
watches. PGOOD falls when VDD drops below 1.080 V and rises again above
1.112 V, after a blanking time of eight CLK cycles. In power-down the
divider, bias and comparator draw no static current and the blanking logic
sits behind its own supply header.

## 1. Block diagram

```
 VDD ─┬─ header ─ divider (63 rhigh units) ─ tap select ─ VTAP
      │                                                   │
 VREF ────────────────────────────── pair ─ OUT1 ─ stage 2 ─ OUT2 ─ Schmitt ─ COMP
      │            bias ─ VBN ──────────┘                │                      │
      │                                                                         │
 PD ──┴─ always-on: PD buffer, VDDL header and decap, collapse detector,        │
         PGOOD = DONE and COMP and not PD ─────────────────────────────── PGOOD │
 CLK ─── logic on VDDL: synchroniser, 3-bit counter, clock gate ─ DONE ─────────┘
         PGOOD drives the tap select (high picks the 35/63 tap)
```

The blocks are hand-written SPICE subcircuits in `cells/`, one a file
(`tolrail_divider.spice` is written by `cells/tolrail_divider.tcl`). The
blanking logic is SystemVerilog in `rtl/`, run in ngspice as a Verilator
model (d_cosim) or as a netlist of kit standard cells written by Yosys and
`flow/spice_netlist.tcl`.

## 2. Results at typical

The table below holds the figures at the typical corner (tt, 1.2 V,
27 C) from the full `signoff run signoff/tolrail.toml -j 5` of 25 December
2026 on commit fec75d4, every block simulated from its schematic with
estimated wire loads. Rows that the specification gives only at another
corner show that corner. The Schmitt thresholds come from
`signoff sim signoff/tolrail.toml schmitt --corner typ` on the same
commit, as no row uses that bench.

| row | figure | value | limit | corner |
|-----|--------|-------|-------|--------|
| falling_trip | trip.fall_v | 1.07975 V | 1.055 to 1.105 V | typ |
| hysteresis | trip.hyst_mv | 32.5 mV | 20 to 45 mV | typ |
| no_chatter | chatter.edges | 1 | exactly 1 | typ |
| low_voltage_yield | ramp.schmitt_frac | 1.46e-5 of VDD (worst of 50 samples) | at most 0.10 | slow |
| tail_saturation | headroom.tail_vds_mv | 274.7 mV | at least 80 mV | slow |
| detection_delay | delay.detect_us | 0.343 us | at most 2.0 us | typ |
| wake_up | wake.valid_us | 4.75 us | at most 7.0 us | typ |
| wake_low | wake.early_frac | 0.0148 of VDD | at most 0.10 | typ |
| bias_startup_pd | startup.pd_us | 0.221 us | at most 3.0 us | typ |
| bias_startup_ramp | startup.ramp_us | 0.0005 us | at most 3.0 us | typ |
| enabled_current | supply.enabled_ua | 2.04 uA | at most 8 uA | typ |
| power_down_current | supply.pd_na | 54.3 nA | at most 100 nA | fast |
| power_down_current_stretch | supply.pd_na | 12.1 nA | at most 20 nA | typ |
| function_typical | chain.errors | 0 | 0 | typ |
| Schmitt VH, VL | schmitt.vh_v, vl_v | 0.698 V, 0.398 V (hand 0.778 V, 0.328 V) | none | typ |

The same run met at slow and fast as well every row above that the
specification gives at all three corners. The function row, which holds
the chain at every corner, missed at slow (74 errors at a supply below
0.45 V). The
falling trip over 100 mismatch samples a corner, the model, the logic
bench, the flow, the layout and the planted faults are not done. Each
stands in `signoff/pending` with its best figure and reason, so the
verdict is SIGNOFF OPEN.

## 3. Tools

The project needs these tools on the machine:

| tool | use |
|------|-----|
| `signoff` | sign-off of every specification row (`signoff help`) |
| ngspice 45 with OSDI | every bench |
| Verilator, through `ngspice vlnggen` | d_cosim model of the logic |
| Yosys with read_slang | synthesis of the logic to sg13g2_stdcell |
| Tcl 8.6 with tcltest and tcllib | measurements, tests, netlist writer |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and standard cells |

`signoff` is the project's sign-off. The last line of its report is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, with its reason.

## 4. Commands

```
make          # build the Verilator model and the kit-cell netlist of the logic
make sim      # run the chain bench at typical and print its figures
make test     # tcltest suite, then signoff run on every configuration
```

CI runs `.ci/run`, which installs what is missing and calls `make test`.
The last full run of `.ci/run`, on a clean clone of commit 6a9a5e6 with an
empty HOME on this machine's 8 cores, took 1441 s (24 minutes) for
`make test` and ended in SIGNOFF OPEN.

## 5. Files

The repository is laid out by the kind of source.

| folder | content |
|--------|---------|
| `cells/` | block subcircuits, the core and the macro netlists |
| `rtl/` | blanking logic, clock gate and d_cosim wrapper |
| `benches/` | ngspice decks, one for each bench |
| `tools/` | Tcl measurement package and the post script of every bench |
| `tests/` | tcltest files and their synthetic cases |
| `flow/` | Yosys synthesis and the kit-cell netlist writer |
| `signoff/` | configuration, the specification's limits and the pending list |
| `doc/` | design review table and design notes |
