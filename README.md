# romtia

romtia is a burst-mode transimpedance front end for the upstream receiver of a
PON OLT chip. It takes 1.25 Gb/s bursts from an external photodiode (0.5 pF
with its pad) and gives the MAC's slicer on the same die a differential
voltage, at 3 kOhm and 600 MHz or more at high gain and 300 Ohm or less at low
gain. The gain of each burst is prepared during the previous one and applied
at the burst-start edge by Prepare and Hold, so it is right within a few bits.
A small block of logic in the MAC's 125 MHz clock domain, `wake_seq`,
sequences power-down and wake-up and passes the burst-start request with no
clock latency. romtia is built from IHP SG13G2 sg13_lv MOS with the kit's rppd
resistors, MIM capacitors and standard cells, for 1.08 V to 1.32 V and -40 C
to 85 C.

```
 clk, rst_n, pd_req, start_req --[wake_seq: start gate, pd register, ready count]-- start, pd, ready
 vgain --[prepare: Rprep, Cprep]-- prep --+
 start, track --[monostable]-- pulse, pulse_b --[hold switch]-- hold (latched) --+-- feedback MOS, gain-drop load (main)
                                                                                 +-- the same (replica)
 vdd --[supply_filter: 66 Ohm, 90 pF]-- vtia --> both TIAs
 iin --[TIA: inverter, RF || MOS]---------------- tia_out --+
       [replica TIA, full scale, 0.5 pF dummy] -- tia_ref --+--[diff pair]--[followers]-- outp, outn (150 fF each)
 pd --[constant-gm bias, start-up, power-down]-- nbias; pd also to the TIA's power switches and the pulse gate
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design is
explained in [doc/design_notes.rst](doc/design_notes.rst), the faults found in
the plan and their tests in [doc/design_review.rst](doc/design_review.rst),
and the failures met on the way in [doc/failures.rst](doc/failures.rst).

## Results

Every figure below comes from `signoff run signoff/romtia.toml` in the CI run
of this release (`.ci/run` on a fresh clone), over the five corners (typical;
ss at 1.08 V and -40 C or 85 C; ff at 1.32 V and -40 C or 85 C), with the
mismatch runs (30 samples at typical and at fast_cold, 10 at slow_cold).
`tia_core` is drawn and every bench
simulates its extraction (Magic, capacitance only); the other cells are
schematics with the estimated wiring between blocks. So "extracted" in the
column "from" is meant in the specification's sense for the rows it asks
extracted (transimpedance, bandwidth, noise, supply rejection), with the rest
of the front end on its schematic. Rows marked * run on the top cell `romtia`
with `wake_seq` as its routed gate netlist, in the kit's standard cells. The
model rows judge the Verilog-A model fitted to the transistors at each
corner. `signoff run signoff/tia_core.toml` adds DRC, LVS and our own row on
the drawn cell, and `signoff run signoff/crossed.toml` holds the two
crossed-corner rows with the least margin. "Own" rows are the project's
checks of the review's faults and of its budgets.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| `zt_high` | at least 3000 Ohm | 4331 | slow_hot | extracted | met (binding) |
| `bw_high` | at least 600 MHz | 661.6 | slow_cold | extracted | met (binding) |
| `zt_low` | at most 300 Ohm | 184.8 | slow_hot | extracted | met (binding) |
| `stability_high` | at most 1 dB | 0.304 | slow_cold | extracted | met (binding) |
| `stability_low` | at most 1 dB | 0.000144 | slow_cold | extracted | met (binding) |
| `noise_high` | at most 250 nA | 188.2 | slow_hot | extracted | met (binding) |
| `switch_to_high`* | at most 3 ns | 2.031 | slow_cold | extracted | met (binding) |
| `switch_to_low`* | at most 3 ns | 2.535 | slow_cold | extracted | met (binding) |
| `wake_high` | at most 30 ns | 16.32 | slow_cold | extracted | met (binding) |
| `wake_low` | at most 30 ns | 17.91 | slow_cold | extracted | met (binding) |
| `startup` | at most 20 ns | 15.92 | slow_cold | extracted | met (binding) |
| `psrr` | at most 0.1 V/V | 0.0226 | fast_cold | extracted | met (binding) |
| `psrr_mismatch` | at most 0.1 V/V | 0.00955 | typical sample 13 | extracted | met (binding) |
| `power_high` | at most 12 mW | 3.602 | typical | extracted | met (binding) |
| `power_low` | at most 12 mW | 4.454 | typical | extracted | met (binding) |
| `function_typical`* | at least 381 bits | 381 | typical | extracted | met (binding) |
| `function_corners`* | at least 254 bits | 254 | every corner | extracted | met (binding) |
| `pd_current` | at most 20 uA | 9.128 | fast_hot | extracted | met (stretch) |
| `droop` | at most 10 mV | 0.0384 | fast_hot | extracted | met (stretch) |
| `model_bandwidth` | at most 15 % | 0.531 | fast_cold | model, fitted to extracted | met (binding) |
| `model_bursts` | at least 12700 bits | 12700 | every corner | model, fitted to extracted | met (binding) |
| `logic_bench` | at most 0 failures | 0 | one run | RTL and model | met (binding) |
| `logic_reset` | at most 0 outputs | 0 | one run | RTL | met (binding) |
| `flow_routing` | at most 0 violations | 0 | one run | routed gates | met (binding) |
| `flow_setup_slow` | at least 0 ns | 1.562 | one run | routed gates | met (binding) |
| `flow_hold_slow` | at least 0 ns | 0.31 | one run | routed gates | met (binding) |
| `flow_setup_fast` | at least 0 ns | 1.754 | one run | routed gates | met (binding) |
| `flow_hold_fast` | at least 0 ns | 0.093 | one run | routed gates | met (binding) |
| `track_hold` | at most 2 mV | 0.0131 | fast_hot | extracted | met (own) |
| `prepare_settled` | at most 1 % of vdd | 0.104 | slow_hot | extracted | met (own) |
| `psrr_margin` | at most 0.05 V/V | 0.0226 | fast_cold | extracted | met (own) |
| `psrr_mismatch_fast_cold` | at most 0.1 V/V | 0.0317 | fast_cold sample 3 | extracted | met (own) |
| `switch_agrees_ac` | at most 2 % | 5.763 | slow_cold (also 2.24 at slow_hot) | extracted | missed (own), out of reach after three attempts |
| `switch_budget_high`* | at most 2.5 ns | 1.825 | slow_cold | extracted | met (own) |
| `switch_budget_low`* | at most 2.5 ns | 2.330 | slow_cold | extracted | met (own) |
| `start_path`* | at most 0.5 ns | 0.206 | slow_cold | extracted | met (own) |
| `switch_to_high_mismatch` | at most 2.5 ns | 1.721 | slow_cold sample 10 | extracted | met (own) |
| `switch_to_low_mismatch` | at most 2.5 ns | 2.196 | slow_cold sample 6 | extracted | met (own) |
| `dark_offset` | at most 20 mV | 0.00406 | slow_hot | extracted | met (own) |
| `dark_offset_mismatch` | at most 20 mV | 12.03 | slow_cold sample 1 | extracted | met (own) |
| `pd_start_hold`* | at most 1 % of vdd | 0.00108 | typical | extracted | met (own) |
| `pd_start_blocked`* | at most 10 % of vdd | 0.0776 | typical | extracted | met (own) |
| `ready_after_wake`* | at least 30 ns | 36.11 | typical | extracted | met (own) |
| `ramp_bias` | at most 5 % | 0 | slow_cold | extracted | met (own) |
| `ramp_tia_out` | at most 5 % | 9.12e-05 | fast_hot | extracted | met (own) |
| `ramp_tia_ref` | at most 5 % | 9.12e-05 | fast_hot | extracted | met (own) |
| `ramp_first_edge` | at most 1 % of vdd | 0.00077 | fast_hot | extracted | met (own) |

The verdict of `signoff run signoff/romtia.toml` is `SIGNOFF OPEN`: it is not
signed off. The one row that fails is our own `switch_agrees_ac`, which
stands in [signoff/pending](signoff/pending). It misses at slow_cold and
slow_hot through the low-gain TIA's nonlinearity at the bench's 30 uA, and
three attempts recorded in the failures left it at best 5.76%. All three
planted faults of this configuration are caught: a pair load a decade short
(by `zt_high`), the bias resistor a decade long (by `model_bursts`) and the
start enable lifting with `pd` (by `logic_bench`). The layout fault of
`tia_core.toml` is caught by LVS. The datasheet gives the typical figures
beside these, and the design notes the crossed corners, the mismatch runs and
what extraction changed.

![Transimpedance over the corners](doc/plots/transimpedance.png)

![Payload eyes at typical](doc/plots/eye.png)

![Layout of tia_core](doc/plots/tia_core_layout.png)

The plots are made by `make plots` and `make layout-plot` from the runs that
the Makefile names. The datasheet has the others.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 | every simulation, through `signoff` |
| xschem | netlists of the leaf cells |
| Magic | the layout of `tia_core`, from `layout/tia_core.tcl` with the kit's device generators |
| KLayout (its Python module, in `$PYTHON_EXE`) | the EXTBlock step on the GDS and the layout plot |
| OpenVAF | the Verilog-A model, compiled to OSDI for ngspice |
| Icarus Verilog | `wake_seq` in the logic bench (d_cosim) and its reset test |
| Yosys, OpenROAD and the OpenROAD flow in `$FLOW_HOME` | `wake_seq` from RTL to a routed layout, and its timing |
| IHP SG13G2 kit in `$PDK_ROOT` | models, standard cells, xschem symbols, Magic device generators, KLayout DRC deck |
| Python 3.11 or newer, pytest | measurement code and its tests (matplotlib for `make plots` only) |

## Use

```
make          # netlists, patterns, the tia_core GDS and the model, then weak, strong and weak bursts on romtia at typical
make test     # measurement tests, then signoff run on each configuration in signoff/
```

While working, `signoff sim signoff/romtia.toml BENCH --corner typical` runs
one bench at one corner. These targets are not part of CI:

| target | what it does |
|---|---|
| `make blocks CORNER=slow_cold` | the block benches in `benches/blocks` at one corner of `signoff/romtia.limits.toml` or a crossing of `signoff/crossed.toml` |
| `make model-check CORNER=typical` | the model bench, then the model's 100 bursts on the transistors, compared bit by bit (about half an hour of CPU) |
| `make logic-netlist` | `wake_seq` through the OpenROAD flow, then `netlist/romtia.spice` from its routed netlist (committed) |
| `make plots` | the datasheet plots in `doc/plots`, from the runs of `signoff sim` that the Makefile names (needs matplotlib) |
| `make layout-plot` | the layout plot of `tia_core` from the built GDS |

## Layout

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `tia_core`, `supply_filter`, `prepare`, `monostable`, `diffpair`, `followers`, `bias` |
| `layout/` | the Magic script that draws `tia_core`, the EXTBlock step and the layout plot |
| `rtl/wake_seq.sv` | the wake-up sequencing logic |
| `flow/` | the OpenROAD flow's configuration, constraints and run script for `wake_seq` |
| `model/` | the Verilog-A model of `romtia_afe` and the subcircuit that places it |
| `netlist/romtia_afe.spice` | the front end, joining the leaves, with estimated wire loads |
| `netlist/romtia.spice` | the top cell and the gate netlist of `wake_seq`, generated by `romtia_measure/gates.py` |
| `benches/` | the sign-off benches (plain ngspice decks) and the parts they share: the bench fixtures, the high-gain transfer and the burst runs |
| `benches/blocks/` | block benches used while sizing |
| `benches/model/`, `benches/logic/` | the model bench's decks, and the logic bench's Verilog wrapper and reset test |
| `romtia_measure/` | measurement code: burst patterns, slicer, settling, bench records, the model's fit and bench, the logic bench, the flow's reports, the gate netlist |
| `signoff/` | `romtia.toml`, `tia_core.toml` (the drawn cell), `crossed.toml` (crossed corners), the locked `romtia.limits.toml` (an unchanged copy) and `pending` |
| `tests/` | tests of the measurement code and the layout steps; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design notes, design review, failures, plots |
