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
 start, track --[monostable]-- pulse, pulse_b --[hold switch]-- hold --+-- feedback MOS, gain-drop load (main)
                                                                       +-- the same (replica)
 iin --[TIA: inverter, RF || MOS]---------------- tia_out --+
       [replica TIA, half scale, 0.25 pF dummy] -- tia_ref --+--[diff pair]--[followers]-- outp, outn (150 fF each)
 pd --[constant-gm bias, start-up, power-down]-- nbias; pd also to the TIA's power switches and the pulse gate
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The design is
explained in [doc/design_notes.rst](doc/design_notes.rst), the faults found in
the plan and their tests in [doc/design_review.rst](doc/design_review.rst),
and the failures met on the way in [doc/failures.rst](doc/failures.rst).

## Results

Every figure below comes from one `signoff run signoff/romtia.toml` over the
five corners (typical; ss at 1.08 V and -40 C or 85 C; ff at 1.32 V and -40 C
or 85 C) and a 30-sample mismatch run at typical. All are simulations of the
schematics, with the kit's junction areas and the estimated wire loads in
`romtia_afe`: nothing is drawn yet, so no figure comes from an extracted
layout, although the specification asks for extracted figures for the
transimpedance, bandwidth, noise and supply-rejection rows. "Own" rows are the
project's checks of the plan's review faults.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| `zt_high` | at least 3000 Ohm | 4296 | slow_hot | met (binding) |
| `bw_high` | at least 600 MHz | 638 | slow_cold | met (binding) |
| `zt_low` | at most 300 Ohm | 246.5 | slow_hot | met (binding) |
| `stability_high` | at most 1 dB | 0.6728 | slow_cold | met (binding) |
| `stability_low` | at most 1 dB | 0.0001291 | slow_cold | met (binding) |
| `noise_high` | at most 250 nA | 219.4 | slow_hot | met (binding) |
| `switch_to_high` | at most 3 ns | 1.814 | slow_cold | met (binding) |
| `switch_to_low` | at most 3 ns | 2.478 | slow_cold | met (binding) |
| `wake_high` | at most 30 ns | 16.25 | slow_cold | met (binding) |
| `wake_low` | at most 30 ns | 16.43 | slow_cold | met (binding) |
| `startup` | at most 20 ns | 14.95 | slow_cold | met (binding) |
| `psrr` | at most 0.1 V/V | 0.09892 | fast_cold | met (binding) |
| `psrr_mismatch` | at most 0.1 V/V | 0.05934 | typical sample 15 | met (binding) |
| `power_high` | at most 12 mW | 3.82 | typical | met (binding) |
| `power_low` | at most 12 mW | 4.237 | typical | met (binding) |
| `function_typical` | at least 381 bits | 381 | typical | met (binding) |
| `function_corners` | at least 254 bits | 254 | every corner | met (binding) |
| `pd_current` | at most 20 uA | 8.728 | fast_hot | met (stretch) |
| `droop` | at most 10 mV | 0.07585 | fast_hot | met (stretch) |
| `track_hold` | at most 2 mV | 0.006472 | slow_hot | met (own) |
| `prepare_settled` | at most 1 % of vdd | 0.1041 | slow_hot | met (own) |
| `switch_agrees_ac` | at most 2 % | 2.248 | slow_cold | missed (own) |

The verdict of that run is `SIGNOFF OPEN`: it is not signed off. Not built
yet, and listed in [signoff/pending](signoff/pending): the Verilog-A model
(rows `model_bandwidth`, `model_bursts`), the wake-up sequencing logic (rows
`logic_*` and `flow_*`), the drawn and extracted `tia_core`, and the planted
faults that go with those parts. Our own row `switch_agrees_ac` misses at
slow_cold through the low-gain TIA's nonlinearity, and stands there too.

![Transimpedance at typical](doc/plots/transimpedance.png)

![Weak, strong and weak bursts at typical](doc/plots/bursts.png)

The plots are made by `make plots` (`romtia_measure/plots.py`) from the
typical runs of `ac` and `burst_long`, on the schematics.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 | every simulation, through `signoff` |
| xschem | netlists of the leaf cells |
| IHP SG13G2 kit in `$PDK_ROOT` | models, xschem symbols |
| Python 3.11 or newer, pytest | measurement code and its tests (matplotlib for `make plots` only) |

## Use

```
make          # netlists and patterns, then weak, strong and weak bursts at typical
make test     # measurement tests, then signoff run on each configuration in signoff/
```

`make blocks CORNER=slow_cold` runs the block benches in `benches/blocks` at
one corner of `signoff/romtia.limits.toml`, and `make plots` remakes the
datasheet plots in `doc/plots` from typical runs of `ac` and `burst_long`.
While working, `signoff sim signoff/romtia.toml BENCH --corner typical` runs
one bench at one corner.

## Layout

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `tia_core`, `prepare`, `monostable`, `diffpair`, `followers`, `bias` |
| `netlist/romtia_afe.spice` | the front end, joining the leaves, with estimated wire loads |
| `benches/` | the sign-off benches (plain ngspice decks) and the parts they share: the bench fixture, the high-gain transfer and the burst run |
| `benches/blocks/` | block benches used while sizing |
| `romtia_measure/` | measurement code: burst patterns, slicer, settling, bench records |
| `signoff/` | `romtia.toml`, the locked `romtia.limits.toml` (an unchanged copy) and `pending` |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design notes, design review, failures, plots |
