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

RESULTS_TABLE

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
| `benches/` | the sign-off benches (plain ngspice decks) and their fixture |
| `benches/blocks/` | block benches used while sizing |
| `romtia_measure/` | measurement code: burst patterns, slicer, settling, bench records |
| `signoff/` | `romtia.toml`, the locked `romtia.limits.toml` (an unchanged copy) and `pending` |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design notes, design review, failures, plots |
