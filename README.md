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
 vdd --[supply_filter: three RC rails]-- vtia (both TIAs, bias), vlatch (hold latch), vgd (gain-drop loads)
 iin --[TIA: inverter, RF || MOS]---------------- tia_out --+
       [replica TIA, full scale, 0.5 pF dummy] -- tia_ref --+--[diff pair]--[followers]-- outp, outn (150 fF each)
 pd --[constant-gm bias, start-up, power-down]-- nbias; pd also to the TIA's power switches and the pulse gate
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), with every figure and
the run that made it. The design is explained in
[doc/design_notes.rst](doc/design_notes.rst), the faults found in the plan and
the built design, with their tests, in
[doc/design_review.rst](doc/design_review.rst), and the failures met on the
way in [doc/failures.rst](doc/failures.rst).

## Status

In the CI run of this release (`.ci/run` on a fresh clone), `signoff run`
ended in `SIGNOFF PASS` for `signoff/crossed.toml` (the crossings of the
specification's ranges) and for `signoff/tia_core.toml` (the drawn cell, its
layout fault caught by LVS). In `signoff/romtia.toml` 55 of its 57 rows were
met, every row of the specification among them, and its three planted faults
were caught, so it ended in `SIGNOFF OPEN` and romtia is not signed off. Two
of our own rows stand open in [signoff/pending](signoff/pending), each out of
reach after three recorded attempts (their records are in the row's
`out_of_reach` key and in the failures):

- `bw_high_margin`: 655.1 MHz at slow_cold against our own floor of 690 MHz,
  kept for the wiring of the leaves still to be drawn. The specification's
  600 MHz is met.
- `switch_agrees_ac`: 10.1% at slow_cold against 2%. The low-gain TIA is
  not linear at the switch bench's 30 uA, so its final low gain after a real
  transfer differs from the small-signal one at the same held voltage.

That CI run took 3788 s, against the 30 minutes that CI aims at: 230 s for
`signoff/crossed.toml`, 3483 s for `signoff/romtia.toml` (2222 s of rows and
1259 s of faults) and 27 s for `signoff/tia_core.toml`. Only `tia_core` is drawn. The other six leaves are simulated
from their schematics with estimated wiring between the blocks, and the
macro's floorplan, its assembly into one GDS, its LEF and its Liberty view are
not built yet.

## Main rows

From `signoff run` in the CI run of this release, over the five locked corners (typical; ss at 1.08 V and -40 C or 85 C; ff at 1.32 V and -40 C or 85 C) and the mismatch samples. `tia_core` is extracted and the other cells are schematics with the wiring between blocks estimated; rows on `romtia` carry `wake_seq` as its routed gate netlist. The model rows judge the Verilog-A model fitted to the transistors at each corner. The margin is the distance from the limit as a share of it. The datasheet gives every row, with typical figures and the bench of each.

| row | limit | worst | where | margin | status |
|---|---|---|---|---|---|
| `zt_high` | at least 3000 Ohm | 4248 | slow_hot | 42% | met (binding) |
| `bw_high` | at least 600 MHz | 655.1 | slow_cold | 9% | met (binding) |
| `bw_high_margin` | at least 690 MHz | 655.1 | slow_cold | -5% | open, out of reach (own) |
| `zt_low` | at most 300 Ohm | 116.9 | slow_hot | 61% | met (binding) |
| `strong_low_gain` | at most 300 Ohm | 179.2 | slow_cold | 40% | met (own) |
| `noise_high` | at most 250 nA | 189.2 | slow_hot | 24% | met (binding) |
| `switch_to_high` | at most 3 ns | 2.054 | slow_cold | 32% | met (binding) |
| `switch_to_low` | at most 3 ns | 2.558 | slow_cold | 15% | met (binding) |
| `wake_high` | at most 30 ns | 14.14 | slow_cold | 53% | met (binding) |
| `wake_low` | at most 30 ns | 15.81 | slow_cold | 47% | met (binding) |
| `startup` | at most 20 ns | 15.41 | slow_cold | 23% | met (binding) |
| `psrr` | at most 0.1 V/V | 0.0217 | fast_cold | 78% | met (binding) |
| `psrr_mismatch` | at most 0.1 V/V | 0.00962 | typical sample 12 | 90% | met (binding) |
| `psrr_lit` | at most 0.05 V/V | 0.0471 | slow_cold | 6% | met (own) |
| `strong_ripple` | at most 0.1 V/V | 0.0451 | slow_cold | 55% | met (own) |
| `power_high` | at most 12 mW | 3.509 | typical | 71% | met (binding) |
| `power_low` | at most 12 mW | 4.314 | typical | 64% | met (binding) |
| `function_typical` | at least 381 bits | 381 | typical | 0% | met (binding) |
| `function_corners` | at least 254 bits | 254 | every corner | 0% | met (binding) |
| `eye_weak` | at least 14 x rms noise | 44.49 | slow_hot | 218% | met (own) |
| `eye_strong` | at least 14 x rms noise | 38.85 | fast_cold | 177% | met (own) |
| `pd_current` | under 20 uA | 12.08 | fast_hot | 40% | met (stretch) |
| `droop` | under 10 mV | 0.0528 | fast_hot | 99% | met (stretch) |
| `model_bandwidth` | at most 15 % | 0.5425 | fast_cold | 96% | met (binding) |
| `model_bursts` | at least 12700 bits | 12700 | every corner | 0% | met (binding) |
| `model_defaults` | at most 2 % | 0.0043 | typical | 100% | met (own) |
| `logic_bench` | at most 0 failures | 0 | typical | - | met (binding) |
| `switch_agrees_ac` | at most 2 % | 10.11 | slow_cold | -406% | open, out of reach (own) |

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

CI (`.ci/run`) runs `make build` and `make test`: the burst run of `make` is
one that `signoff run` repeats.

While working, `signoff sim signoff/romtia.toml BENCH --corner typical` runs
one bench at one corner. These targets are not part of CI:

| target | what it does |
|---|---|
| `make blocks CORNER=slow_cold` | the block benches in `benches/blocks` at one corner of `signoff/romtia.limits.toml` or a crossing of `signoff/crossed.toml` |
| `make model-check CORNER=typical` | the model bench, then the model's 100 bursts on the transistors, compared bit by bit (about half an hour of CPU) |
| `make logic-netlist` | `wake_seq` through the OpenROAD flow, then `netlist/romtia.spice` from its routed netlist (committed) |
| `make model-defaults` | the model bench at typical, then the fitted defaults of `model/romtia_afe.va` written from its fit |
| `make gain-range CORNER=slow_cold` | bursts of rising level at each gain, for the datasheet's photocurrent ranges (`benches/studies.toml`) |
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
| `benches/` | the sign-off benches (plain ngspice decks) and the parts they share: the bench fixtures, the high-gain transfer and the burst runs; `studies.toml`, the configuration of the studies behind the datasheet's application notes (not run in CI) |
| `benches/blocks/` | block benches used while sizing |
| `benches/model/`, `benches/logic/` | the model bench's decks, and the logic bench's Verilog wrapper and reset test |
| `romtia_measure/` | measurement code: burst patterns, slicer, settling, bench records, the model's fit and bench, the logic bench, the flow's reports, the gate netlist, the gain-range study |
| `signoff/` | `romtia.toml`, `tia_core.toml` (the drawn cell), `crossed.toml` (crossed corners), the locked `romtia.limits.toml` (an unchanged copy), `pending`, and `out_of_reach/`, the records of the three attempts on each open row |
| `tests/` | tests of the measurement code and the layout steps; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design notes, design review, failures, plots |
