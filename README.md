# romtia

romtia is a burst-mode transimpedance front end for the upstream receiver of a
PON OLT chip. It takes 1.25 Gb/s bursts from an external photodiode (0.5 pF
with its pad) and gives the MAC's slicer on the same die a differential
voltage, at 3 kOhm and 600 MHz or more at high gain and 300 Ohm or less at low
gain. The gain of each burst is prepared during the previous one and applied
at the burst-start edge by Prepare and Hold, so it is right within a few bits.
It is built from IHP SG13G2 sg13_lv MOS with the kit's rppd resistors and MIM
capacitors, for 1.08 V to 1.32 V and -40 C to 85 C.

```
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

Every figure below comes from one `signoff run signoff/romtia.toml` over the
five corners (typical; ss at 1.08 V and -40 C or 85 C; ff at 1.32 V and -40 C
or 85 C), with the mismatch runs (30 samples at typical and at fast_cold, 10
at slow_cold). `tia_core` is drawn and every bench simulates its extraction
(Magic, capacitance only); the other cells are schematics with the estimated
wiring between blocks in `romtia_afe`. So each figure is "extracted" in the
specification's sense for the rows it asks extracted (transimpedance,
bandwidth, noise, supply rejection), with the rest of the front end on its
schematic; the column "from" says so for each row. `signoff run
signoff/tia_core.toml` adds DRC, LVS and our own row on the cell alone (PASS),
and `signoff run signoff/crossed.toml` holds the two crossed-corner rows with
the least margin (PASS). "Own" rows are the project's checks of the review's
faults.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| `zt_high` | at least 3000 Ohm | 4331 | slow_hot | extracted tia_core | met (binding) |
| `bw_high` | at least 600 MHz | 661.6 | slow_cold | extracted tia_core | met (binding) |
| `zt_low` | at most 300 Ohm | 184.8 | slow_hot | extracted tia_core | met (binding) |
| `stability_high` | at most 1 dB | 0.304 | slow_cold | extracted tia_core | met (binding) |
| `stability_low` | at most 1 dB | 0.00014 | slow_cold | extracted tia_core | met (binding) |
| `noise_high` | at most 250 nA | 188.2 | slow_hot | extracted tia_core | met (binding) |
| `switch_to_high` | at most 3 ns | 1.688 | slow_cold | extracted tia_core | met (binding) |
| `switch_to_low` | at most 3 ns | 2.161 | slow_cold | extracted tia_core | met (binding) |
| `wake_high` | at most 30 ns | 16.32 | slow_cold | extracted tia_core | met (binding) |
| `wake_low` | at most 30 ns | 17.91 | slow_cold | extracted tia_core | met (binding) |
| `startup` | at most 20 ns | 15.92 | slow_cold | extracted tia_core | met (binding) |
| `psrr` | at most 0.1 V/V | 0.0226 | fast_cold | extracted tia_core | met (binding) |
| `psrr_mismatch` | at most 0.1 V/V | 0.0090 | typical sample 29 | extracted tia_core | met (binding) |
| `power_high` | at most 12 mW | 3.60 | typical | extracted tia_core | met (binding) |
| `power_low` | at most 12 mW | 4.45 | typical | extracted tia_core | met (binding) |
| `function_typical` | at least 381 bits | 381 | typical | extracted tia_core | met (binding) |
| `function_corners` | at least 254 bits | 254 | every corner | extracted tia_core | met (binding) |
| `pd_current` | at most 20 uA | 9.13 | fast_hot | extracted tia_core | met (stretch) |
| `droop` | at most 10 mV | 0.038 | fast_hot | extracted tia_core | met (stretch) |
| `track_hold` | at most 2 mV | 0.013 | fast_hot | extracted tia_core | met (own) |
| `prepare_settled` | at most 1 % of vdd | 0.104 | slow_hot | extracted tia_core | met (own) |
| `psrr_margin` | at most 0.05 V/V | 0.0226 | fast_cold | extracted tia_core | met (own) |
| `psrr_mismatch_fast_cold` | at most 0.1 V/V | 0.0303 | fast_cold sample 5 | extracted tia_core | met (own) |
| `switch_budget_high` | at most 2.5 ns | 1.688 | slow_cold | extracted tia_core | met (own) |
| `switch_budget_low` | at most 2.5 ns | 2.161 | slow_cold | extracted tia_core | met (own) |
| `switch_to_high_mismatch` | at most 2.5 ns | 1.718 | slow_cold sample 3 | extracted tia_core | met (own) |
| `switch_to_low_mismatch` | at most 2.5 ns | 2.217 | slow_cold sample 8 | extracted tia_core | met (own) |
| `dark_offset` | at most 20 mV | 0.004 | slow_hot | extracted tia_core | met (own) |
| `dark_offset_mismatch` | at most 20 mV | 11.57 | slow_cold sample 7 | extracted tia_core | met (own) |
| `ramp_bias`, `ramp_tia_out`, `ramp_tia_ref` | at most 5 % | 0.0001 | fast_hot | extracted tia_core | met (own) |
| `ramp_first_edge` | at most 1 % of vdd | 0.0008 | fast_hot | extracted tia_core | met (own) |
| `switch_agrees_ac` | at most 2 % | 5.763 | slow_cold (also 2.24 at slow_hot) | extracted tia_core | missed (own) |

The verdict of that run is `SIGNOFF OPEN`: it is not signed off. Not built
yet, and listed in [signoff/pending](signoff/pending): the wake-up sequencing logic (rows
`logic_*` and `flow_*`), the top cell `romtia`, and the planted faults that go
with those parts. Our own row `switch_agrees_ac` misses at slow_cold through
the low-gain TIA's nonlinearity at the bench's 30 uA, and stands there too.
The crossed corners, the mismatch runs and what extraction changed are in the
design notes.

The Verilog-A model (rows `model_bandwidth` and `model_bursts`) came later
than that run and is not in the table. Its bench was run alone with `signoff
sim` at each of the five corners, and its figures are in the design notes.

![Transimpedance at typical](doc/plots/transimpedance.png)

![Weak, strong and weak bursts at typical](doc/plots/bursts.png)

![Layout of tia_core](doc/plots/tia_core_layout.png)

The first two plots are made by `make plots` (`romtia_measure/plots.py`) from
the typical runs of `ac` and `burst_long`, with `tia_core` extracted. The
layout plot is made by `make layout-plot` (`layout/plot.py`) from the built
GDS.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 | every simulation, through `signoff` |
| xschem | netlists of the leaf cells |
| Magic | the layout of `tia_core`, from `layout/tia_core.tcl` with the kit's device generators |
| KLayout (its Python module, in `$PYTHON_EXE`) | the EXTBlock step on the GDS and the layout plot |
| IHP SG13G2 kit in `$PDK_ROOT` | models, xschem symbols, Magic device generators, KLayout DRC deck |
| OpenVAF | the Verilog-A model, compiled to OSDI for ngspice |
| Python 3.11 or newer, pytest | measurement code and its tests (matplotlib for `make plots` only) |

## Use

```
make          # netlists, patterns and the tia_core GDS, then weak, strong and weak bursts at typical
make test     # measurement tests, then signoff run on each configuration in signoff/
```

`make blocks CORNER=slow_cold` runs the block benches in `benches/blocks` at
one corner of `signoff/romtia.limits.toml` or a crossing of `signoff/crossed.toml`, and `make plots` remakes the
datasheet plots in `doc/plots` from typical runs of `ac` and `burst_long`.
While working, `signoff sim signoff/romtia.toml BENCH --corner typical` runs
one bench at one corner. `make model-check CORNER=typical` runs the model
bench and then the model's 100 bursts on the transistors, and compares their
bit decisions and eyes (about half an hour of CPU, not part of CI).

## Layout

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `tia_core`, `supply_filter`, `prepare`, `monostable`, `diffpair`, `followers`, `bias` |
| `layout/` | the Magic script that draws `tia_core`, the EXTBlock step and the layout plot |
| `model/` | the Verilog-A model of `romtia_afe` and the subcircuit that places it |
| `netlist/romtia_afe.spice` | the front end, joining the leaves, with estimated wire loads |
| `benches/` | the sign-off benches (plain ngspice decks) and the parts they share: the bench fixture, the high-gain transfer and the burst run |
| `benches/blocks/` | block benches used while sizing |
| `benches/model/` | the model bench's characterisation decks and the model's own runs |
| `romtia_measure/` | measurement code: burst patterns, slicer, settling, bench records, the model's fit and bench |
| `signoff/` | `romtia.toml`, `tia_core.toml` (the drawn cell), `crossed.toml` (crossed corners), the locked `romtia.limits.toml` (an unchanged copy) and `pending` |
| `tests/` | tests of the measurement code and the layout steps; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design notes, design review, failures, plots |
