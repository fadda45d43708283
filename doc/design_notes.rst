Design notes
============

These notes explain how romtia is put together and why, for a designer who
picks it up. ``tia_core`` is drawn, and every front-end figure here comes from
its extracted layout (Magic, capacitance only) with the other leaves as
schematics and the estimated wiring between blocks in ``romtia_afe``, unless a
table says "schematic". Figures about one block come from its deck in
``benches/blocks`` (``make blocks CORNER=...``), which simulates schematics.
The tables name the run that made them: ``signoff run`` on
``signoff/romtia.toml`` for the five locked corners, and ``signoff sim`` on a
scratch configuration with the crossings of ``signoff/crossed.toml`` for the
crossed corners.

TIA
---

The main TIA is a CMOS inverter (``MP1`` 68/0.13 um, ``MN1`` 44/0.3 um) with
RF of 2.0 kOhm in rppd, shunted by the feedback NMOS ``MF`` (20/0.3 um) whose
gate is the hold node. At high gain the hold node is at 0 V and RF alone sets
the gain. At low gain it is at vdd and ``MF`` in triode brings the TIA alone
down to 17 to 110 Ohm over the corners. The NMOS length of 0.3 um keeps the
threshold off the kit's short-channel roll-up. RF is 2.0 kOhm rather than 1.8
kOhm because rppd runs 10% low at the fast corners and the TIA alone must keep
1.55 kOhm there.

With the feedback resistance that low, the loop would peak once the pair
loads ``tia_out``, so a gain-drop load (a shorted inverter at the TIA's trip
point, 20/0.13 um and 16/0.3 um) is switched onto ``tia_out`` by the hold node
and its complement. It lowers the inverter's open-loop gain below 3 and draws
nothing at high gain. Its header comes straight from vdd, not from the TIA's
filtered supply (below), because its current flows at low gain only: on the
filtered supply it stepped ``vtia`` at every gain change, and the switch to
low gain then settled with the filter's 6 ns.

Every device is built from 4 um fingers. The replica is an exact copy of the
main TIA with an 18.2 um square MIM (0.5 pF) in place of the photodiode and
its pad. It sees no light and gives the dark level ``tia_ref``. Main and
replica see the same pair input and the same estimated wiring outside the
cell, and their drawn wiring agrees within 2 fF (Layout, below). The first cut
used a half-scale replica, which saved 1.5 mA but could not be matched in
layout and carried the pair's full input capacitance at half the drive.

Supply filter
-------------

Both TIAs run from ``vtia``, which the leaf ``supply_filter`` makes from vdd
through 66 Ohm of rppd (5/1 um) with 90 pF of MIM (24 squares of 50 um) to
vss. The corner is near 27 MHz, so the ripple that reaches the self-biased
inverters is about four times smaller at 100 MHz. A self-biased inverter draws
least where it is slowest, so the drop is small at the slow corners and large
at the fast ones, where it also trims the excess gm that used to need 120 fF
of extra load on ``tia_out`` to keep Q up. The power-down headers, the latch,
the switch and the gain-drop headers run from vdd.

``vtia`` and the pair's tail at high gain, from the operating point of a
scratch copy of ``ac`` that prints them (schematic of the pair and bias,
extracted ``tia_core``):

======================  ========  ========  ==========  =========
Corner                  vtia (V)  tail (V)  tia_out (V) output CM (V)
======================  ========  ========  ==========  =========
typical                 1.100     0.151     0.495       0.380
slow_cold               1.054     0.081     0.468       0.326
slow_hot                1.028     0.109     0.456       0.278
fast_cold               1.154     0.187     0.522       0.505
fast_hot                1.131     0.212     0.523       0.425
ss, bcs, -40 C          1.057     0.074     0.470       0.312
ss, bcs, 85 C           1.034     0.101     0.459       0.266
ff, 1.08 V, 85 C        0.973     0.151     0.445       0.280
======================  ========  ========  ==========  =========

The drop costs the pair some tail voltage at slow_cold (81 mV, 74 mV at ss
with bcs passives), which shows in no row: the pair's gain and bandwidth hold
at those corners (tables below).

Below the filter's corner the main TIA's signal current moves ``vtia``, and
``vtia`` moves ``tia_out`` and ``tia_ref`` alike. Single-ended this looks like
a shelf of up to 2.5 dB in the low-gain response below about 100 MHz. The pair
rejects it, so ``ac`` reads the loop's peaking on ``tia_out - tia_ref`` and
prints the single-ended shelf as ``shelf_low_db`` for reference.

Prepare and hold
----------------

``vgain`` charges the 20 pF prepare MIM (four 5 pF units) through a 500 Ohm
rppd. With the 200 Ohm source this is 14 ns (16.4 ns at slow_cold). At the
start edge a transmission gate (8/16 um) shares the prepare MIM with the hold
node (a 6 um square MIM plus the gates of both feedback MOS and both gain-drop
enables), and the hold node lands about 1.5% of the step short of ``vgain``.
Half-size shorted dummies on the hold side, driven by the opposite phase,
cancel most of the injected charge.

The hold node is latched. An inverter (8/4 um) senses it and drives the
gain-drop headers, and a feedback inverter (8/4 um) closes the latch through
series enables on ``pulse`` and ``pulse_b``, so the feedback is off whenever
the switch is closed. The switch never fights the latch: during the pulse the
hold node follows prep, and after it the latch pulls the node to the nearer
rail, which removes the sharing loss and the injection. The latch supplies
every current that would otherwise move the held voltage (the open gate's
subthreshold leakage, the feedback gates' tunnelling in power-down, the
channel charge that the feedback MOS gives up at power-down). ``droop`` reads
0.04 mV over 10 us at fast_hot.

The clocked feedback has a second purpose. The latch as first landed (2/1 um,
always on) was too weak to restore the rail quickly after an 80 ns setup, and
a stronger always-on latch made ``track`` bistable in DC: at fast_cold the
latch's NMOS held the hold node low against ``vgain``'s 700 Ohm, and ``ac``
read 5 kOhm at low gain. With the enables, ``track`` (pulse held on) sets the
hold node to ``vgain`` in DC at every corner (``track_hold``, at most
0.013 mV of offset).

``vgain`` is a two-level input, read against the latch's threshold near
vdd/2 after the pulse, and it must reach its new rail before the start edge.
We ran the switch bench of the front end alone (now ``switch_afe``) at
slow_cold with ``vgain`` stepped at a given time before the edge (``signoff
sim signoff/romtia.toml switch_afe --corner slow_cold --at
setup=20n,40n,60n,80n``):

==========================  =================  ================
``vgain`` step before edge  to high gain (ns)  to low gain (ns)
==========================  =================  ================
20 ns                       2.24               2.96
40 ns                       1.75               2.42
60 ns                       1.70               2.25
80 ns                       1.69               2.16
==========================  =================  ================

The datasheet asks for 80 ns. A DC operating point of the latch can land on
either state, so every bench sets the hold node, by ``.ic`` for transients and
by ``track`` with ``vgain`` at the held rail for the small-signal benches. At
power-on the latch lands where the supply ramp leaves it (high gain in
``startup_ramp`` at slow_cold, typical and fast_hot), so the first start edge
defines the gain.

The monostable gates ``start`` with a delayed, inverted copy of itself. The
delay is a 4 kOhm rppd into a 97 fF MIM, read by a PMOS-heavy inverter whose
trip point follows vdd less the PMOS threshold, so the RC time shrinks at the
slow corner where the gates are slow. The pulse is 0.50 ns to 0.97 ns over the
locked and crossed corners. ``pulse`` and ``pulse_b`` leave through paths of
matched delay (an always-on pass gate against an inverter), so they move
within about 17 ps of each other.

Pair, followers and bias
------------------------

The TIA's dark level is only 0.43 V to 0.57 V, so the NMOS pair (40/0.5 um,
ng 8) runs in weak inversion at about 0.11 mA a side, with 1.9 kOhm rppd loads.
The pair's gain gm RL tracks over the corners because the constant-gm bias
makes gm follow one over its rppd resistor. The pair's input is about 110 fF,
and the TIA carries it in its output capacitance. Two NMOS followers
(32/0.13 um) with mirror sinks drive the 150 fF loads. They were 16 um wide as
first landed, which left the output common mode at 0.21 V at slow_hot; at
32 um it is 0.26 V or more at every locked and crossed corner.

The bias is a constant-gm loop (reference ``MN1`` 10/0.5 um at 34 uA typical,
``MN2`` eight times wider over a 2.9 kOhm rppd) with a weak start-up kick that
lets go once the loop conducts. ``pd`` parks ``nbias`` at vss and ``pbias`` at
vdd. Its decoupling MIMs are 54 fF, small enough to start within 16 ns.

Loop figures over the corners
-----------------------------

The TIA's b1 is read from the phase slope of ``tia_out - tia_ref`` at 10 MHz
in ``ac``, and its Q from the frequency where that phase reaches 90 degrees,
in the whole front end with the pair on ``tia_out``. The plan asks for b1 of
at most 330 ps and Q from 0.6 to 0.95 at high gain. From ``signoff run
signoff/romtia.toml``:

=========  ===========  ======  ==========  =====  ==========  ==========  ==========
Corner     b1 high (ps) Q high  b1 low (ps) Q low  Zt high     BW high     Zt low
=========  ===========  ======  ==========  =====  ==========  ==========  ==========
typical    238          0.74    95          0.51   4841        837         123
slow_cold  309          0.82    184         0.52   4572        662         163
slow_hot   302          0.79    162         0.52   4331        680         185
fast_cold  198          0.67    59          0.51   5150        970         77
fast_hot   218          0.67    73          0.51   4667        910         124
=========  ===========  ======  ==========  =====  ==========  ==========  ==========

Transimpedances are in Ohm and bandwidths in MHz.

Supply rejection
----------------

Supply ripple reaches ``outp - outn`` through two terms: the photodiode dummy,
whose MIM follows the cap corner while the photodiode does not, converts the
ripple on the replica's input into a difference, and mismatch between main
and replica, pair and followers does the same. Both scale with the ripple on
the TIAs' supply, which the filter cuts. As first landed (half-scale replica,
no filter) ``psrr`` read 0.099 V/V at fast_cold, and 13 of 30 mismatch samples
there exceeded 0.1 V/V. A full-scale replica alone gave 0.092 V/V at
fast_cold (scratch netlist, schematic).

Now ``psrr`` reads at most 0.023 V/V at the locked corners and 0.022 V/V at
the crossings (tables below). Over 30 mismatch samples at fast_cold (our row
``psrr_mismatch_fast_cold``) the worst sample is 0.030 V/V, and at typical
0.009 V/V. Our row ``psrr_margin`` holds every corner to 0.05 V/V, so that
half of the limit stays for mismatch and wiring that the extraction of one
cell does not show.

Corners and crossings
---------------------

The locked corners leave out the crossings that the specification's ranges
allow: sf and fs at -40 C and 1.08 V, ff at 85 C and 1.08 V, ss with bcs
passives and ff with wcs passives, and sf and fs at 1.32 V with the opposite
temperature. Each block's shortest deck was run once at each crossing (the
block decks at every corner with ``romtia_measure.corners``, which knows the
crossings from ``signoff/crossed.toml``), and every front-end bench too. These
runs are outside CI. Crossings that missed or held with less than 10% margin
are rows of ``signoff/crossed.toml``, which CI runs: ``zt_low`` (390 Ohm at
sf, 1.08 V, -40 C as first landed, 283 Ohm now) and ``zt_high`` (3284 Ohm at
ss with bcs passives at 85 C, 9.5% margin).

Front end at the crossings, from ``signoff sim`` of every bench on a scratch
configuration with these corners (``tia_core`` extracted):

===============  =======  =======  =======  =====  ======  ======  ======  =====  =====
Crossing         Zt high  BW high  Zt low   noise  ripple  to high to low   wake   power
===============  =======  =======  =======  =====  ======  ======  ======  =====  =====
sf 1.08 V -40 C  5097     742      283      143    0.014   1.40    1.75    16.5   2.18
fs 1.08 V -40 C  5215     730      56       144    0.014   1.41    1.83    18.0   2.13
ff 1.08 V 85 C   4021     866      152      186    0.020   1.16    1.18    10.3   4.77
ss bcs -40 C     3528     756      153      177    0.018   1.57    1.90    14.9   1.59
ss bcs 85 C      3284     784      171      214    0.017   1.53    1.73    11.1   2.68
ff wcs -40 C     6567     803      76       123    0.017   0.81    1.14    14.1   7.31
ff wcs 85 C      5969     757      126      155    0.017   0.83    1.14    13.5   8.70
sf 1.32 V 85 C   4355     925      174      182    0.021   1.00    1.10    11.7   7.63
fs 1.32 V -40 C  4872     968      52       144    0.022   0.70    1.10    12.6   5.90
===============  =======  =======  =======  =====  ======  ======  ======  =====  =====

Zt in Ohm, BW in MHz, noise in nA rms, ripple in V/V at 100 MHz, switch and
wake (the slower gain) in ns, power at low gain in mW. Every crossing decided
all 254 bits of ``burst``, peaking stayed under 0.35 dB, the power-down
current under 9.2 uA and the start-up of the bias under 15 ns.

Block decks at the crossings (schematics, ``benches/blocks``):

===============  ===========  ==========  ==========  ============  ==========
Crossing         pulse (ns)   prep 1%     chain gain  chain BW      output CM
                              (ns)        (V/V)       (GHz)         (V)
===============  ===========  ==========  ==========  ============  ==========
sf 1.08 V -40 C  0.85         75.4        2.60        1.81          0.318
fs 1.08 V -40 C  0.83         75.4        2.74        1.82          0.349
ff 1.08 V 85 C   0.59         54.5        2.50        2.40          0.268
ss bcs -40 C     0.78         54.1        2.34        2.12          0.304
ss bcs 85 C      0.74         54.5        2.14        2.29          0.250
ff wcs -40 C     0.67         75.4        3.24        1.99          0.527
ff wcs 85 C      0.70         76.1        2.94        2.10          0.450
sf 1.32 V 85 C   0.57         54.5        2.55        2.49          0.405
fs 1.32 V -40 C  0.52         54.1        2.94        2.36          0.506
===============  ===========  ==========  ==========  ============  ==========

The block deck of the pair and followers drives them from its own input
level, so its output common mode differs a little from the front end's
(0.266 V at ss with bcs passives at 85 C in the table above). The TIA's own
deck gave 1564 to 2025 Ohm at high gain over the crossings, above the
1.55 kOhm budget.

What failed at the crossings as first landed: the low gain at sf, 1.08 V,
-40 C (390 Ohm), and the output common mode at slow_hot and ss with bcs
passives at 85 C (0.21 V and 0.20 V against the datasheet's 0.25 V). Both are
mended, above.

Mismatch
--------

``signoff`` draws the mismatch samples with fixed seeds.

=============================  ==========  =======  ============================
Row                            Corner      Samples  Worst sample
=============================  ==========  =======  ============================
``psrr_mismatch``              typical     30       0.0095 V/V
``psrr_mismatch_fast_cold``    fast_cold   30       0.032 V/V
``switch_to_high_mismatch``    slow_cold   10       1.72 ns (``switch_afe``)
``switch_to_low_mismatch``     slow_cold   10       2.20 ns (``switch_afe``)
``dark_offset_mismatch``       slow_cold   10       12.0 mV
=============================  ==========  =======  ============================

The switch rows time the front end's share of the switch from its ``start``
pin, on the front end alone (``switch_afe``). The logic's start gate adds
0.09 ns to 0.21 ns over the corners (``switch.start_path_ns``).

The dark offset spreads more at fast_cold: 10 samples there (``signoff sim``
of ``offset`` on a scratch configuration) gave -3.3 to 12.7 mV at high gain
and -12.0 to 5.5 mV at low gain, inside the 20 mV that the datasheet gives the
slicer. The low gain at sf, 1.08 V, -40 C over 10 samples (scratch run of
``ac``) ranged from 251 to 299.7 Ohm, with a nominal 283 Ohm, so that crossing
has no margin left for mismatch.

Layout
------

``tia_core`` is drawn by ``layout/tia_core.tcl`` with the kit's Magic device
generators: hand-placed rows of 4 um fingers with a tied-off dummy finger at
each end of every row, straight metal, the rails at the top (vdd, vtia) and
bottom (vss). Left to right: the devices that share a diffusion net with their
replica (both headers of each kind and the gain-drop enables ``MNG``), drawn
as one interdigitated row per pair; the main TIA; RF and RFR as matched rppd
segments side by side; the replica as the main's mirror image; the photodiode
dummy; the hold switch and its dummies; the hold MIM; the latch. The cell is
175 by 45 um. The inverters, feedback MOS and gain-drop loads of main and
replica are mirrored pairs about RF, not interdigitated: interleaving ``MN1``
with ``MN1R`` cost 7.4% of the TIA's bandwidth at slow_cold, against 5.8%
for the mirrored pairs.

Wiring capacitance on the nets that matter, summed from the extracted netlist
(``signoff extract signoff/tia_core.toml tia_core``):

===================  ============
Net                  Wiring (fF)
===================  ============
``iin``              24.2
``inr``              26.2
``tia_out``          32.6
``tia_ref``          30.4
``hold``             70.3
``iin`` to tia_out   4.0
===================  ============

``iin`` carries a lead as long as the run to the photodiode dummy, so that
both inputs see the same wiring.

What extraction changed, from the same benches with ``--schematic`` (the
schematic run keeps the reduced outside wire loads, so the difference is the
cell's own wiring):

==========  ================  ================  ===============  ==================
Corner      BW high (MHz)     noise (nA)        ripple (V/V)     Zt high (Ohm)
            schem. / extr.    schem. / extr.    schem. / extr.   schem. / extr.
==========  ================  ================  ===============  ==================
typical     863 / 837         162.4 / 162.3     0.0029 / 0.0020  4841 / 4841
slow_cold   689 / 662         157.5 / 156.2     0.0123 / 0.0129  4572 / 4572
slow_hot    708 / 680         189.7 / 188.2     0.0119 / 0.0125  4331 / 4331
fast_cold   990 / 970         137.3 / 137.4     0.0240 / 0.0226  5150 / 5150
fast_hot    931 / 910         174.2 / 174.3     0.0237 / 0.0224  4668 / 4667
==========  ================  ================  ===============  ==================

The low gain did not move (at most 185 Ohm either way). The bandwidth lost 2%
to 4%, almost all of it to the capacitance between ``iin`` and ``tia_out``.
``signoff/tia_core.toml`` adds DRC, LVS and our own row on the cell alone: the
TIA's own high-gain transimpedance against its 1.55 kOhm budget (1656 to
1965 Ohm extracted).

Estimated wire loads
--------------------

``romtia_afe`` adds these capacitances to ground, scaled by its parameter
``wire_load``, for the wiring between blocks, which is not drawn. ``tia_core``
carries its own wiring in its extraction, so on its nets only the runs outside
it remain.

==================  ============  ==========================================
Net                 Load (fF)     Split
==================  ============  ==========================================
``iin``             8             pad to the cell (was 15 with the cell's share)
``tia_out``,        5 each        cell to the pair (were 10 each)
``tia_ref``
``prep``            20            prepare MIM to the switch
``pulse``,          10 each       monostable to the switch
``pulse_b``
pair outputs        8 each
``outp``, ``outn``  15 each
``nbias``           20
==================  ============  ==========================================

Behavioural model
-----------------

``model/romtia_afe.va`` is a Verilog-A module, ``romtia_afe_va``, compiled by
OpenVAF into ``build/model/romtia_afe.osdi``. It has the ports of
``romtia_afe`` in the same order, so ``model/romtia_afe.spice`` drops it into a
deck in place of the front end. It is continuous in time, because OpenVAF
compiles ``cross``, ``timer``, ``transition`` and ``absdelay`` and then gets
them wrong.

The photodiode current is read across a 20 Ohm input resistance from the TIA's
dark input level, and it feeds two second-order low-passes, one for each gain,
each with its mid-band transimpedance, natural frequency and Q. The held gain is
a state node that settles through an RC towards a smooth step of ``vgain`` at
half the supply (the hold latch's threshold), with one time constant towards
high gain and another towards low gain. The differential output blends the two
low-passes by that state and adds the dark offset of each gain. A second state
node settles with the wake-up time constant and moves both outputs between the
output common mode and their power-down level. Each output drives its load
through 20 Ohm. ``start`` and ``track`` are ports only: the model reads the
held gain from ``vgain``, so a bench around it steps ``vgain`` at the start
edge.

The ``model`` bench fits the model at its own corner. It simulates the
transistors (``tia_core`` extracted) in four short decks of ``benches/model``:
a transfer and then ac at both gains, as ``ac`` does; one start edge each way
with lit and dark copies; 40 ns of power-down at high gain; and one weak burst.
``romtia_measure/fit.py`` then takes the two-pole parameters from
1/|Zt|^2, which is a polynomial in f^2, over the part of the response above
half its mid-band value. A settling becomes the one time constant that enters
the same 5% band at the same time as the record, so the model keeps the
settling times of the switch and wake rows. Then the model runs an ac at high
gain and 100 alternating strong and weak PRBS7 bursts (12.8 us, seeds in
``romtia_measure/patterns.py``), and the slicer decides their payload bits.

Fit at each corner from ``signoff sim signoff/romtia.toml model --corner
CORNER``. The fitted dark offsets are below 1 nV, since no mismatch is drawn.

=================  ========  =========  ========  =========  ========
Parameter          typical   slow_cold  slow_hot  fast_cold  fast_hot
=================  ========  =========  ========  =========  ========
Zt high (Ohm)      4841      4572       4332      5150       4667
fn high (MHz)      819.7     594.1      626.5     1027.6     961.3
Q high             0.720     0.798      0.771     0.668      0.670
Zt low (Ohm)       123.0     162.7      184.8     76.8       124.0
fn low (MHz)       1901      1272       1377      2458       2357
Q low              0.541     0.546      0.544     0.529      0.529
to high (ns)       0.383     0.569      0.561     0.231      0.239
to low (ns)        0.201     0.347      0.318     0.131      0.140
wake (ns)          4.30      5.51       4.27      3.76       3.42
output CM (V)      0.380     0.326      0.277     0.505      0.425
power-down (V)     0.788     0.592      0.664     0.904      0.972
input level (V)    0.495     0.468      0.456     0.522      0.523
=================  ========  =========  ========  =========  ========

The module's defaults are the typical column, so a bench without a fit can use
it as it is.

The model's figures, from the same runs. Bandwidths are at high gain, the
transistors' from the characterisation's ac record, the model's from an ac run
of the fitted model. The eye is the smallest preamble eye of the 100 bursts.
The CPU ratio is CPU seconds per simulated nanosecond of the model's run over
those of the transistors' one burst, from the ngspice children of the bench.

=========  =======  ============  ===========  ========  =========  =======
Corner     bits     BW trans.     BW model     error     CPU ratio  eye
           decided  (MHz)         (MHz)        (%)                  (mV)
=========  =======  ============  ===========  ========  =========  =======
typical    12700    836.4         832.7        0.44      0.0132     33.2
slow_cold  12700    661.5         660.0        0.22      0.0133     40.9
slow_hot   12700    679.4         677.6        0.27      0.0144     39.4
fast_cold  12700    969.6         964.5        0.53      0.0134     20.7
fast_hot   12700    909.6         905.4        0.46      0.0140     33.5
=========  =======  ============  ===========  ========  =========  =======

At typical one run of the bench took 104 s of CPU (user time of the whole
``signoff sim``): 24 s for the model's 12.8 us and
18 s for the transistors' one burst of 126 ns, the rest in the other three
decks and the slicer. Every corner took 98 s to 112 s.

``make model-check CORNER=typical`` runs the bench and then the same 100
bursts on the transistors (``tia_core`` extracted), with ``vgain`` moved at
each payload start as in ``burst``. It took 30.4 min of CPU for the
transistors and is not part of CI. At typical both decided all 12700 payload
bits, and no decision differed. The model's payload eye, at the slicer's own
phase and threshold, is within 1% of the transistors' on the weak bursts (43.1
against 42.8 mV at the smallest) and 9% smaller on the strong ones (33.2
against 36.4 mV). The model takes its low gain from the small-signal record,
and we have not traced the difference at 300 uA.

The planted fault ``bias_resistor_decade`` draws the bias loop's resistor
``R1`` in ``bias`` with ``l`` a decade long (110 um for 11 um). The fitted
model then settles to low gain with 4.4 ns in place of 0.2 ns (the transistors'
switch to low gain settles within 5% in 28.6 ns), and at typical it decides
only 8245 of 12700 bits, all the losses on strong bursts. At slow_cold and
fast_hot the starved front end does not settle within the bench's records (at
slow_cold it oscillates with periods of about 16 ns and 80 ns), and the bench
counts no bit as right, because no model can be fitted to it. Its bandwidth
still agrees with the transistors' within 0.8%, so ``model_bandwidth`` holds.

Wake-up sequencing logic
------------------------

``rtl/wake_seq.sv`` sits between the MAC's 125 MHz clock domain and the front
end. The MAC launches ``pd_req`` and ``start_req`` from rising-edge flops, so
we sample them on the falling edge, half a cycle later, when they are stable.
Two registers do the work there. ``pd`` copies ``pd_req``, so power-down
begins at the falling edge after the request, and a start launched on the same
rising edge (at most 2 ns after it) has finished its pulse of at most 1 ns
when ``pd`` rises half a cycle after that edge.
The start enable drops with ``pd_req`` and lifts again only on a low sample of
``start_req`` taken at a falling edge once ``pd`` is already low. A request
that is held high through power-down, or that rises during it, therefore
cannot reach the front end until the MAC has taken it low once after wake-up.
The simpler rule of a low sample since ``pd_req`` rose lets a request that was
low at entry and rose during power-down through as a full pulse at wake-up,
which would replace the held gain.

``start`` is ``start_req`` and the enable through one ``sg13g2_and2_2``, which
is instantiated by name, marked dont_touch in the flow, with both ports left
unbuffered. The start path is one gate delay, 0.09 ns at fast_cold to 0.21 ns
at slow_cold (``switch.start_path_ns``), against the 0.5 ns that the switch
budget gives it. ``ready`` rises four clock cycles after ``pd`` falls, which is
32 ns against a wake-up of at most 18 ns. Reset is asynchronous and gives
power-down with the start blocked and ``ready`` low.

The ``logic`` bench runs the RTL in Icarus under ngspice (d_cosim) around the
Verilog-A model at its typical defaults, and judges 13 cases from the records
of ``pd``, ``start`` and ``ready``: the first start after reset, start latency,
a request shorter than a cycle, ``pd_req`` and ``start_req`` on the same edge,
a request blocked in power-down, a request before wake-up, requests at and
just after the enable lifts, a request held high through power-down, one
rising during it, a ``pd_req`` shorter than a cycle between falling edges and
one across a falling edge, and reset in operation. With ``ready`` it also
checks that the model's output has settled. A separate Icarus testbench holds
reset with ``clk``, ``pd_req`` and ``start_req`` in each of their 64
combinations of 0, 1, x and z, and counts outputs that are not 0 or 1 (624
checks). The planted logic fault drops the ``pd`` term from the lift
condition, so the enable lifts at the same falling edge at which ``pd`` falls,
and the case of a request in the first cycle after wake-up fails.

``flow/run.sh`` takes ``wake_seq`` through the stock OpenROAD flow with the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and OpenSTA reads
the routed result one corner at a time with a 5% derate. The input delays are
0.2 ns to 2.0 ns after the rising clock edge, the output delay 1 ns, and the
loads 30 fF on ``start``, 350 fF on ``pd`` (the power-down headers' gates in
``tia_core``) and 10 fF on ``ready``. The flow takes 44 s on two threads
(``signoff sim signoff/romtia.toml flow``). The figures below come from the
``flow`` bench in ``signoff run signoff/romtia.toml``.

==========================  ==========
Figure (``flow`` bench)     Value
==========================  ==========
route violations            0
setup slack, slow           1.563 ns
hold slack, slow            0.310 ns
setup slack, fast           1.754 ns
hold slack, fast            0.093 ns
==========================  ==========

Top level
---------

``netlist/romtia.spice`` is written by ``romtia_measure/gates.py`` from the
flow's routed netlist (``make logic-netlist``) and committed. It holds
``wake_seq`` in the kit's standard cells (fill cells left out) and the top
cell ``romtia``, which joins it to ``romtia_afe`` on ``pd`` and ``start`` with
estimated wire loads of 20 fF and 5 fF. ``switch``, ``burst`` and
``burst_long`` run on ``romtia``, with ``clk`` at 125 MHz and ``rst_n``,
``pd_req`` and ``start_req`` driven through 100 Ohm with 100 ps edges. The
requests are launched 0.3 ns after a rising clock edge, the logic leaves reset
at 1 ns, and the first burst starts at 50.3 ns, after ``ready``. The switch
rows are timed from ``start_req``, and our rows ``switch_budget_*`` time the
same settling from ``start``.

``pd_start`` runs ``romtia`` at typical for 1.18 us (figures from ``signoff
run signoff/romtia.toml``, ``tia_core`` extracted, the logic as gates). A first request moves low
gain onto the hold node, high gain is then prepared on ``vgain``, ``pd_req``
is high for 1 us, and ``start_req`` rises 300 ns into the power-down and stays
high through the wake-up. The hold node ends within 0.001% of vdd of where it
was, ``start`` never rises above 0.08% of vdd, and ``ready`` rises 36.1 ns
after ``pd_req`` falls.

CPU time
--------

CPU time of one run of each bench at typical, from ``signoff sim
signoff/romtia.toml BENCH --corner typical`` under the shell's ``time`` (user
and system time of the whole command, one ngspice thread a run), with other
runs sharing the machine. A bench with mismatch rows ran its samples too where
the figure says so, and the figure is the total divided by the runs. The
benches on ``romtia`` carry the logic's gates and its 125 MHz clock, which
costs three to four times the CPU of the same bench on ``romtia_afe``.

================  ====================================  ========
Bench             Simulated                             CPU (s)
================  ====================================  ========
``ac``            20 ns, then ac at both gains           18.7
``noise``         20 ns, then noise                      9.4
``psrr``          20 ns, then ac (61 runs)               3.7
``switch``        2 copies of ``romtia``, lit and dark,  249
                  125 ns each
``switch_afe``    2 copies, lit and dark, 120 ns each,   49.5
                  then ac
``wake``          4 copies for 1.1 us                    28.3
``startup``       60 ns                                  20.8
``startup_ramp``  3 copies for 10.3 us                   38.2
``power``         2 copies for 20 ns                     15.8
``pd``            200 ns                                 5.3
``droop``         2 copies for 10 us                     17.7
``offset``        2 copies for 20 ns (11 runs)           14.3
``burst``         ``romtia``, 298 ns                     150
``burst_long``    ``romtia``, 426 ns                     238
``pd_start``      ``romtia``, 1.18 us                    220
``model``         4 short transistor decks, then the     104
                  model for 12.8 us
``logic``         RTL around the model, reset test       4.8
``flow``          OpenROAD flow on 2 threads, OpenSTA    51
================  ====================================  ========

The first whole ``signoff run signoff/romtia.toml`` with the logic and the
model took 36 min on 8 cores and 192 min of CPU, 70 min of it in the ten
mismatch samples of the switch on ``romtia``. Those rows now run on
``switch_afe`` (see the failures). With that, ``.ci/run`` on a fresh clone of
this release took 1529 s in all, of which ``signoff run
signoff/romtia.toml`` spent 921 s on its rows and 307 s on its three faults.
