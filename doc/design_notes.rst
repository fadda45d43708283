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
RF of 2.0 kOhm in rppd, shunted by the feedback NMOS ``MF`` (24/0.3 um) whose
gate is the hold node. At high gain the hold node is at 0 V and RF alone sets
the gain. At low gain it is at vdd and ``MF`` in triode brings the TIA down to
a low gain that is, to first order, (gm - Gf) / (Gf Gout + gm (Gf + Gmf)),
where Gf is the conductance of RF and ``MF`` together. The NMOS length of
0.3 um keeps the threshold off the kit's short-channel roll-up. RF is
2.0 kOhm rather than 1.8 kOhm because rppd runs 10% low at the fast corners
and the TIA alone must keep 1.55 kOhm there.

The low gain is judged where it is used, on a strong burst after a real
transfer with the hold latched. The photocurrent raises ``MF``'s
drain-source voltage and so lowers its conductance (at slow_cold from 3.56 mS
in the dark to 1.71 mS at 300 uA), and since the numerator is a difference the
gain grows with the burst. ``MF`` is six 4 um fingers wide so that the strong
burst's swing from 30 to 300 uA stays under 300 Ohm at every corner, the
worst being sf, 1.08 V, -40 C (the tables below). The same width brings the
fast-NMOS crossings close to the point where gm equals Gf: the small-signal
low gain at fs, 1.08 V, -40 C is 11 Ohm (the crossings' table below). A weak
and a strong burst there still decided all 254 bits, with the strong burst's
eye 30 times the rms output noise at low gain (``signoff sim`` of ``burst``
at that crossing on a scratch configuration).

With the feedback resistance that low, the loop would peak once the pair
loads ``tia_out``, so a gain-drop load (a shorted inverter at the TIA's trip
point, 20/0.13 um and 16/0.3 um) is switched onto ``tia_out`` by the hold node
and its complement. It lowers the inverter's open-loop gain below 3 and draws
nothing at high gain. Its headers run from ``vgd`` (Supplies, below), not from
the TIAs' supply, because its current flows at low gain only and would step
``vtia`` at every gain change.

Every device is built from 4 um fingers. The replica is an exact copy of the
main TIA with an 18.2 um square MIM (0.5 pF) in place of the photodiode and
its pad. It sees no light and gives the dark level ``tia_ref``. Main and
replica see the same pair input and the same estimated wiring outside the
cell, and their drawn wiring agrees within 2 fF (Layout, below).

Supplies
--------

``supply_filter`` makes three rails from vdd, each an rppd resistor into a
MIM to vss, so that the nodes that set the gain see the supply ripple alike
and less of it:

==========  ==========  =======  ==========  ================================
Rail        R (Ohm)     C (pF)   Corner      Feeds
==========  ==========  =======  ==========  ================================
``vtia``    66          90       27 MHz      both TIAs' inverters, the bias
``vlatch``  290         20       27 MHz      the hold latch's pull-up
``vgd``     20          150      53 MHz      the gain-drop loads' headers
==========  ==========  =======  ==========  ================================

``vtia`` cuts the ripple that reaches the self-biased inverters about four
times at 100 MHz. A self-biased inverter draws least where it is slowest, so
the drop is small at the slow corners and large at the fast ones, where it
also trims the excess gm. The bias runs from ``vtia`` too: on vdd its
``nbias`` carried 0.09 V/V of the ripple into the pair's tail, which moved the
burst's differential level with the supply. The power-down headers, the
switch and the monostable run from vdd.

``vlatch`` carries no DC current, so it sits at vdd and the feedback gate at
low gain sees the full supply, which the low gain at sf, 1.08 V, -40 C needs.
Its corner is that of ``vtia``, so the gate and the source of ``MF`` follow the
supply alike. ``vtia`` would not serve: it sits 26 mV (slow_cold) to 189 mV
(fast_hot) below vdd, and the gate would lose all of that while the source
loses only part. The 20 pF keeps the top-up after a transfer from drooping the
rail enough to slow the switch.

``vgd`` carries the gain-drop loads' 0.2 mA at low gain at slow_cold, so its
resistor is small: the rail barely moves when the loads turn on, and the
switch to low gain keeps its time (2.19 ns from ``start`` at slow_cold on the
front end alone, at most 2.32 ns over 10 mismatch samples). A larger
resistor with the same corner lets the loads weaken while the rail droops,
which slows that switch.

``vtia`` and the pair's tail at high gain, from the operating point of a
scratch copy of ``ac`` that prints them (schematic of the pair and bias,
extracted ``tia_core``), before the bias moved to ``vtia``:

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
gain-drop headers, and a feedback inverter (12/4 um, its pull-up from
``vlatch``) closes the latch through series enables on ``pulse`` and
``pulse_b``, so the feedback is off whenever the switch is closed. The switch never fights the latch: during the pulse the
hold node follows prep, and after it the latch pulls the node to the nearer
rail, which removes the sharing loss and the injection. The latch supplies
every current that would otherwise move the held voltage (the open gate's
subthreshold leakage, the feedback gates' tunnelling in power-down, the
channel charge that the feedback MOS gives up at power-down). ``droop`` reads
0.05 mV over 10 us at fast_hot.

The clocked feedback also keeps ``track`` monostable in DC: with the enables,
``track`` (pulse held on) sets the hold node to ``vgain`` at every corner
(``track_hold``), where an always-on latch strong enough to restore the rail
quickly could hold the node against ``vgain``'s 700 Ohm.

``vgain`` is a two-level input, read against the latch's threshold near
vdd/2 after the pulse, and it must reach its new rail before the start edge.
We ran the switch bench of the front end alone (``switch_afe``) at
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
ng 8) runs in weak inversion at about 0.11 mA a side, with 2.0 kOhm rppd loads.
The pair's gain gm RL tracks over the corners because the constant-gm bias
makes gm follow one over its rppd resistor. The pair's input is about 110 fF,
and the TIA carries it in its output capacitance. Two NMOS followers
(32/0.13 um) with mirror sinks drive the 150 fF loads, wide enough to keep the
output common mode at 0.26 V or more at every locked and crossed corner.

The bias is a constant-gm loop (reference ``MN1`` 10/0.5 um at 34 uA typical,
``MN2`` eight times wider over a 2.9 kOhm rppd) on ``vtia``, with a start-up
kick (a 0.5/1 um pull-up, well under the sink that lets it go once the loop
conducts). ``pd`` parks ``nbias`` at vss and ``pbias`` at its supply. Its
decoupling MIMs are 54 fF, small enough to start within 16 ns from 0 V on
every node, where ``vtia`` itself is still charging.

Loop figures over the corners
-----------------------------

The TIA's b1 is read from the phase slope of ``tia_out - tia_ref`` at 10 MHz
in ``ac``, and its Q from the frequency where that phase reaches 90 degrees,
in the whole front end with the pair on ``tia_out``. The plan asks for b1 of
at most 330 ps and Q from 0.6 to 0.95 at high gain. From the CI run of this
release (``signoff run signoff/romtia.toml``), transimpedances in Ohm and
bandwidths in MHz:

==========  ============  =======  ===========  ======  ==========  ==========  ==========
Corner      b1 high (ps)  Q high   b1 low (ps)  Q low   Zt high     BW high     Zt low
==========  ============  =======  ===========  ======  ==========  ==========  ==========
typical     239.5         0.7352   94.42        0.5215  4694        832.8       74.72
slow_cold   312.5         0.8201   191.2        0.5330  4504        655.1       88.75
slow_hot    304.5         0.7911   161.0        0.5249  4248        674.5       116.9
fast_cold   199.2         0.6704   60.44        0.5236  4950        966.6       42.88
fast_hot    219.1         0.6704   71.21        0.5171  4476        907.0       80.32
==========  ============  =======  ===========  ======  ==========  ==========  ==========

The low-gain loop is overdamped where Q is not printed: its phase never
reaches 90 degrees in the sweep.

Supply rejection
----------------

The MAC shares the supply, so ripple is judged where the chip works: in the
dark and with a weak burst's light at high gain, and at the strong burst's
current at low gain, each with the hold latched. In the dark, ripple reaches
``outp - outn`` through two terms: the photodiode dummy, whose MIM follows
the cap corner while the photodiode does not, converts the ripple on the
replica's input into a difference, and mismatch between main and replica,
pair and followers does the same. Both scale with the ripple on ``vtia``.

With light the burst's differential level (about 45 mV at 10 uA) also moves
with the supply wherever the gain after the TIA does. The pair runs in weak
inversion, so its gain follows its tail current, and ``nbias`` and the tail's
headroom carry the ripple into it. On ``vtia`` the bias's share is small, and
what is left at slow_cold is the tail's 74 mV of headroom against the common
mode that both TIA outputs carry from ``vtia``. At low gain the feedback
MOS's gate, its source and the gain-drop loads all sit on filtered rails of
the same corner or faster, so the strong burst's 70 mV level moves little.

``psrr_lit`` and ``strong`` read the ripple in a transient after a real
transfer: 20 mV at 100 MHz on vdd, its amplitude at the output taken from
whole periods once the filters' start has died away. An operating point
cannot serve, because the latch holds either rail in DC and ngspice's gmin
stepping lets go of a nodeset. On the nominal devices, where the nodeset held,
the transient and an ac analysis agreed within 0.5%.

Ripple at 100 MHz at the output, from the same run: dark at high gain
(``psrr``, held through ``track``), with 10 uA at high gain and with 300 uA at
low gain (both latched), and the strong burst's swing at low gain:

==========  ============  ==============  ================  ==============
Corner      dark (V/V)    10 uA (V/V)     300 uA (V/V)      strong (Ohm)
==========  ============  ==============  ================  ==============
typical     0.00174       0.0200          0.0207            89.68
slow_cold   0.0131        0.0471          0.0451            179.2
slow_hot    0.0125        0.0376          0.0363            158.9
fast_cold   0.0217        0.0149          0.0151            48.34
fast_hot    0.0214        0.0119          0.0155            85.58
==========  ============  ==============  ================  ==============

Corners and crossings
---------------------

The locked corners leave out the crossings that the specification's ranges
allow: sf and fs at -40 C and 1.08 V, ff at 85 C and 1.08 V, ss with bcs
passives and ff with wcs passives, and sf and fs at 1.32 V with the opposite
temperature. ``signoff/crossed.toml`` holds the rows that have missed or held
with little margin at a crossing, and CI runs it: the small-signal gains, the
strong burst's low gain and ripple, and the ripple with light.

From ``signoff run signoff/crossed.toml`` in the CI run of this release
(``tia_core`` extracted). Zt high and Zt low are small-signal at 10 MHz,
"strong" is the strong burst's swing from 30 to 300 uA after a latched
transfer, all in Ohm. The ripple is at the output at 100 MHz in V/V, at low
gain with 300 uA and at high gain with 10 uA, each with the hold latched.

===============  ========  =======  =======  =============  ============
Crossing         Zt high   Zt low   strong   ripple 300 uA  ripple 10 uA
===============  ========  =======  =======  =============  ============
sf 1.08 V -40 C  4983      200.4    243.7    0.0510         0.0419
fs 1.08 V -40 C  5106      11.22    42.64    0.0298         0.0437
ff 1.08 V 85 C   3912      101.5    113.6    0.0265         0.0109
ss bcs -40 C     3478      84.49    165.6    0.0519         0.0245
ss bcs 85 C      3229      110.1    146.4    0.0415         0.0147
ff wcs -40 C     6293      40.43    46.46    0.0136         0.0436
ff wcs 85 C      5707      79.44    85.33    0.0141         0.0344
sf 1.32 V 85 C   4197      119.3    128.2    0.0205         0.0115
fs 1.32 V -40 C  4718      20.28    28.17    0.0171         0.0149
===============  ========  =======  =======  =============  ============

The strong burst's swing at sf, 1.08 V, -40 C ranged from 235.5 to
254.2 Ohm over 10 mismatch samples (our row ``strong_low_gain_mismatch``). The
high gain holds with the least margin at ss with bcs passives at 85 C
(3229 Ohm against 3000).

The sf crossing at 1.08 V and -40 C is where the low gain is highest, because
the slow feedback NMOS has the least overdrive while the fast PMOS raises the
input level. The fs crossings are the other end: there the small-signal low
gain is only 11 Ohm at 1.08 V and -40 C, near the point where the inverter's
gm equals the feedback conductance and the low gain would change sign.

Block decks at the crossings, from the design before the repairs of the
strong burst and the supplies, which did not touch these blocks (schematics,
``benches/blocks``, ``make blocks CORNER=...``):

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
level, so its output common mode differs a little from the front end's.

Mismatch
--------

``signoff`` draws the mismatch samples with fixed seeds. From the CI run of
this release:

==============================  ==========  ========  ============================
Row                             Corner      Samples   Worst sample
==============================  ==========  ========  ============================
``psrr_mismatch``               typical     30        0.00962 V/V (12)
``psrr_mismatch_fast_cold``     fast_cold   30        0.0287 V/V (12)
``psrr_lit_mismatch``           slow_cold   30        0.0547 V/V (8)
``switch_to_high_mismatch``     slow_cold   10        1.733 ns (6)
``switch_to_low_mismatch``      slow_cold   10        2.321 ns (1)
``dark_offset_mismatch``        slow_cold   10        7.961 mV (10)
==============================  ==========  ========  ============================

The switch rows time the front end's share of the switch from its ``start``
pin, on the front end alone (``switch_afe``). The logic's start gate adds
0.09 ns to 0.21 ns over the corners (``switch.start_path_ns``).

Layout
------

``tia_core`` is drawn by ``layout/tia_core.tcl`` with the kit's Magic device
generators: hand-placed rows of 4 um fingers with a tied-off dummy finger at
each end of every row, straight metal, the rails at the top (vdd, vtia) and
bottom (vss), and the other nets (``vlatch``, ``vgd`` among them) on tracks in
the channel between the rows. Left to right: the devices that share a
diffusion net with their replica (both headers of each kind and the gain-drop
enables ``MNG``), drawn as one interdigitated row per pair; the main TIA; RF
and RFR as matched rppd segments side by side; the replica as the main's
mirror image; the photodiode dummy; the hold switch and its dummies; the hold
MIM; the latch. The cell is 7892 um2. The inverters, feedback MOS and
gain-drop loads of main and replica are mirrored pairs about RF, not
interdigitated, because interleaving ``MN1`` with ``MN1R`` cost 7.4% of the
TIA's bandwidth at slow_cold against 5.8% for the mirrored pairs. The MIMs of
``supply_filter`` stay outside the cell.

Wiring capacitance on the nets that matter, summed from the extracted netlist
(``signoff extract signoff/tia_core.toml tia_core``):

===================  ============
Net                  Wiring (fF)
===================  ============
``iin``              24.8
``inr``              26.9
``tia_out``          33.1
``tia_ref``          30.9
``hold``             71.1
``iin`` to tia_out   4.18
===================  ============

``iin`` carries a lead as long as the run to the photodiode dummy, so that
both inputs see the same wiring. ``signoff run signoff/tia_core.toml`` adds
DRC, LVS and our own row on the cell alone: the TIA's own high-gain
transimpedance against its 1.55 kOhm budget.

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
deck in place of the front end, and it takes ``vgain`` and ``start`` as the
chip does. It is continuous in time, because OpenVAF compiles ``cross``,
``timer``, ``transition`` and ``absdelay`` and then gets them wrong.

Prepare and hold are modelled as they are built. ``vgain`` charges a prepare
node through Rprep into Cprep. ``start`` charges a delayed copy through
4 kOhm into a capacitor sized so that the copy crosses half the supply one
pulse width later. The trigger is ``start`` high with its delayed copy still
low, or ``track`` high, and ``pd`` blocks both, as in the monostable. A pulse
node follows the trigger with one time constant, which stands for the
monostable's gates. While the pulse is high the hold node (0.3 pF, so that it
takes about 1.5% of the step from prep) follows prep through the switch, and
when the pulse falls a latch with its threshold at half the supply pulls it
to the nearer rail. A latch has no operating point of its own, so in the
operating point and at the first point of a transient the hold node sits at
``hold_start`` (0 for high gain, 1 for low, as a share of vdd), as ``.ic``
sets the transistors' one.

The photodiode current is read across a 20 Ohm input resistance from the
TIA's dark input level and feeds two second-order low-passes, one for each
gain. The gain is a state node that settles towards a smooth step of the hold
node at the latch threshold, with one time constant each way, and it blends
the two low-passes. A wake node moves both outputs between their common mode
and their power-down level, and each output drives its load through 20 Ohm.

The ``model`` bench fits the model at its own corner from five short
transistor decks (``tia_core`` extracted): a transfer and then ac at both
gains, one start edge each way with the pulse and both hold nodes recorded,
a transfer to low gain with the light alternating between the strong burst's
30 and 300 uA, 40 ns of power-down, and one weak burst.

- Prepare RC: Cprep is the charge into ``vgain`` over the change of prep up
  to the start edge, and Rprep the integral of the voltage across it over
  that charge.
- Pulse: its width and its delay after ``start`` at half the supply. The gate
  time constant is that delay over ln 2.
- Switch: its time constant is solved so that the model's hold node crosses
  half the supply when the transistors' does.
- Gain switch: each way's time constant enters the 5% band at the same time
  as the record, counted from that crossing.
- High gain: a two-pole fit of the ac record, from 1/|Zt|^2, a polynomial in
  f^2, over the part of the response above half its mid-band value.
- Low gain: fn and Q from the ac record, and the transimpedance from the
  chord between the strong burst's 30 and 300 uA levels, because the low-gain
  TIA is not linear at 300 uA.

The model then runs an ac at high gain, 100 alternating strong and weak PRBS7
bursts (12.8 us, seeds in ``romtia_measure/patterns.py``), and weak, strong
and weak bursts. Both burst runs are driven as the datasheet drives the chip:
the next gain on ``vgain`` at each payload start through 200 Ohm, and a 6 ns
start pulse with 100 ps edges through 100 Ohm. Their photocurrent comes from a
file beside the deck (``filesource``), because looking up a long PWL took most
of the model run's CPU time.

Fit at each corner, from the ``model`` bench in the CI run of this release:

==========================  =========  =========  =========  =========  =========
Parameter                   typical    slow_cold  slow_hot   fast_cold  fast_hot
==========================  =========  =========  =========  =========  =========
Zt high (Ohm)               4694       4504       4249       4949       4476
fn high (MHz)               815.8      587.0      620.9      1025       959.8
Q high                      0.7199     0.7996     0.7725     0.6667     0.6684
Zt low, strong chord (Ohm)  88.24      173.2      154.8      47.90      85.00
Zt low, small signal (Ohm)  74.72      88.76      116.9      42.88      80.31
fn low (MHz)                1951       1341       1426       2492       2410
Q low                       0.5375     0.5396     0.5406     0.5270     0.5268
to high (ns)                0.2994     0.4363     0.4291     0.1693     0.1729
to low (ns)                 0.1556     0.2620     0.2352     0.1061     0.1125
wake (ns)                   3.858      4.784      3.669      3.445      3.184
Rprep (Ohm)                 500.2      544.0      550.5      451.9      456.4
Cprep (pF)                  20.05      22.05      22.06      18.05      18.06
pulse width (ns)            0.6678     0.9732     0.9161     0.5056     0.5314
gate (ns)                   0.2666     0.4075     0.4069     0.1919     0.2041
switch (ns)                 0.1091     0.1514     0.1531     0.0797     0.0849
output CM (V)               0.3933     0.3293     0.2858     0.5221     0.4527
power-down (V)              0.7879     0.5921     0.6639     0.9043     0.9725
input level (V)             0.4930     0.4666     0.4539     0.5204     0.5208
==========================  =========  =========  =========  =========  =========

The model's defaults are the typical column, written into
``model/romtia_afe.va`` by ``make model-defaults`` from the ``model`` bench at
typical. Our row ``model_defaults`` holds every fitted default within 2% of the
fit at typical (the dark offsets against 1 mV), so a change to the circuit
that moves the fit fails CI until the defaults are written again.

The model's figures from the same runs. Bandwidths are at high gain, the transistors' from the characterisation's ac record, the model's from an ac run of the fitted model. The CPU ratio is CPU seconds per simulated nanosecond of the model's 100 bursts over those of the transistors' one burst, from the ngspice children of the bench.

==========  =========  ==========  ==========  ==========  ==========  ==========
Corner      bits       datasheet   BW trans.   BW model    error (%)   CPU ratio
                       drive       (MHz)       (MHz)
==========  =========  ==========  ==========  ==========  ==========  ==========
typical     12700      381         832.5       828.8       0.4527      0.00314
slow_cold   12700      381         654.9       653.4       0.2354      0.00293
slow_hot    12700      381         674.4       672.5       0.2874      0.00348
fast_cold   12700      381         966.2       961.0       0.5425      0.00278
fast_hot    12700      381         906.7       902.4       0.4725      0.00363
==========  =========  ==========  ==========  ==========  ==========  ==========

``make model-check CORNER=typical`` runs the bench and then the same 100
bursts on the transistors (``tia_core`` extracted), and compares every
payload decision. It is not part of CI. On the design before the strong-burst
repair (the same model, fitted at typical), both decided all 12700 bits and no
decision differed. The model's strong payload eye was within 1.7% of the
transistors' (37.0 against 36.4 mV) and the weak one within 1% (43.1 against
42.8 mV). The transistors took 87 min of CPU on a shared machine.

The planted fault ``bias_resistor_decade`` draws the bias loop's resistor
``R1`` in ``bias`` with ``l`` a decade long (110 um for 11 um), which starves
the pair and the followers. At typical the model then decides 8693 of 12700
bits, and at slow_cold, fast_cold and fast_hot the starved front end does not
settle within the bench's records, so the bench counts no bit as right,
because no model can be fitted to it. At slow_hot it still decides them all.
These figures are from runs of the model bench on the design before the
strong-burst repair.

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
32 ns against a wake-up of at most 19 ns. Reset is asynchronous and gives
power-down with the start blocked and ``ready`` low.

In power-down the MAC keeps its 125 MHz clock running, so every node that
toggles with it costs supply current. A kit clock gate (``sg13g2_lgcp_1``,
instantiated by name) makes ``awake_clk`` for the start enable, the wake count
and ``ready``, and only the gate and the ``pd`` register (through one
inverter) see ``clk``. The gate's latch takes ``~pd`` while ``clk`` is low, so
``awake_clk`` has a falling edge only at the end of a cycle in which ``pd`` was
low. The gated registers miss the edge at which ``pd`` falls, which costs
nothing, because power-down has already cleared them and their rules hold
them there. The enable still lifts on the first low sample of ``start_req``
after ``pd`` fell, and ``ready`` still rises four cycles after ``pd`` falls.
The flow builds its clock tree on ``awake_clk`` alone (``CTS_ARGS`` with
``-clk_nets``). With the stock settings it put eight buffers on ``clk`` ahead
of the gate.

The ``logic`` bench runs the RTL in Icarus under ngspice (d_cosim) around the
Verilog-A model at its typical defaults, and judges 16 cases from the records
of ``pd``, ``start`` and ``ready``: the first start after reset, start latency,
a request shorter than a cycle, ``pd_req`` and ``start_req`` on the same edge,
a request blocked in power-down, a request before wake-up, requests at and
just after the enable lifts, a request held high through power-down, one
rising during it, a ``pd_req`` shorter than a cycle between falling edges and
one across a falling edge, reset in operation, and three for the gated
clock: power-down right after a wake-up, ``pd_req`` rising in the gate's
latch window, and reset while the clock is gated. With ``ready`` it also
checks that the model's output has settled. A separate Icarus testbench holds
reset with ``clk``, ``pd_req`` and ``start_req`` in each of their 64
combinations of 0, 1, x and z, releases it, asserts it again and releases it
a second time, and counts outputs that are not 0 or 1 (672 checks). The
planted logic fault opens the clock gate on ``pd_req`` in place of ``pd``.
When ``pd_req`` rises while ``clk`` is low, the gate then closes before the
falling edge at which ``pd`` rises, so the start enable and ``ready`` are not
cleared, and the latch-window case fails.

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

``pd_start`` runs ``romtia`` at typical for 1.18 us. A first request moves
low gain onto the hold node, high gain is then prepared on ``vgain``,
``pd_req`` is high for 1 us, and ``start_req`` rises 300 ns into the
power-down and stays high through the wake-up. In the CI run of this release the hold node ended within 0.00175% of vdd of where it was, ``start`` never rose above 0.0785% of vdd, and ``ready`` rose 36.18 ns after ``pd_req`` fell.

``pd`` runs ``romtia`` too, with the MAC's clock running through power-down:
the logic leaves reset at 1 ns, ``pd_req`` is launched at 18.3 ns, one copy
holds high gain with low gain prepared on ``vgain`` and the other the
reverse, and the supply current is averaged over 12 whole clock cycles from
202 ns to 298 ns. In the CI run of this release it read 11.80 uA and 12.08 uA at fast_hot with high and low gain held, against the 20 uA stretch row. The logic's share is about 4.4 uA at typical and
5.5 uA at fast_hot (a scratch copy with the logic on a supply of its own),
against 32 uA before its clock was gated. The front end's share is still
falling slowly at the end of the record, with a time constant near 110 ns, so
the figure is a little above the steady state. The current that the MAC's
clock driver spends on the ``clk`` net (about 14 fF) is not in it.

Photocurrent range of each gain
-------------------------------

A burst at the wrong gain loses bits: a strong burst (300 and 30 uA) at high
gain decides only 120 of 127 bits at slow_cold (table below). ``make gain-range``
runs bursts of rising level through the front end at one gain, each with its
zero at a tenth of its one, and prints the bits decided and the payload eye
of each. From ``signoff sim benches/studies.toml gain_range`` before the
gain-drop rail took its final 20 Ohm and 150 pF (``tia_core`` extracted):

==============  ==================  ==================  ==================  ==================
One (uA)        high gain, typical  high gain, slow_cold  low gain, typical   low gain, slow_cold
==============  ==================  ==================  ==================  ==================
3               127 bits, 12.5 mV   127 bits, 11.1 mV   127 bits, 0.19 mV   127 bits, 0.23 mV
10              127 bits, 41.5 mV   127 bits, 36.3 mV   127 bits, 0.65 mV   127 bits, 0.80 mV
30              127 bits, 120 mV    127 bits, 99.6 mV   127 bits, 1.98 mV   127 bits, 2.54 mV
100             127 bits, 266 mV    127 bits, 128 mV    127 bits, 6.83 mV   127 bits, 10.1 mV
200             127 bits, 231 mV    127 bits, 85.7 mV   127 bits, 14.4 mV   127 bits, 25.1 mV
300             127 bits, 73.2 mV   120 bits, closed    127 bits, 22.6 mV   127 bits, 44.4 mV
==============  ==================  ==================  ==================  ==================

The rms output noise is about 0.7 mV at high gain and 0.35 mV at low gain
(``burst``), so an eye of 14 times the noise needs about 10 mV at high gain
and 5 mV at low gain. High gain therefore serves bursts whose one lies from
about 3 uA to 100 uA, where the pair starts to compress at slow_cold, and low
gain those from 100 uA to 300 uA. The datasheet gives these ranges. A MAC that
does not know a burst's power needs the automatic gain mode, a later step.

CPU time
--------

CPU time of one run of each bench at typical, from ``signoff sim
signoff/romtia.toml BENCH --corner typical`` under the shell's ``time`` (user
and system time of the whole command, one ngspice thread a run). The first
group was measured on the design before the repairs of the strong burst and
the supplies, on a quiet machine. The second group was measured on this
design while other runs shared the machine, which made a bench that we timed
both ways about 2.5 times slower. A bench with mismatch rows ran its samples
too where the figure says so, and the figure is the total divided by the
runs. The benches on ``romtia`` carry the logic's gates and its 125 MHz
clock, which costs three to four times the CPU of the same bench on
``romtia_afe``.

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
``droop``         2 copies for 10 us                     17.7
``offset``        2 copies for 20 ns (11 runs)           14.3
``pd_start``      ``romtia``, 1.18 us                    220
``flow``          OpenROAD flow on 2 threads, OpenSTA    51
================  ====================================  ========

================  ====================================  ========
Bench             Simulated                             CPU (s)
================  ====================================  ========
``psrr_lit``      70 ns with ripple                      33
``strong``        100 ns, ripple from 48 ns              45
``pd``            2 copies of ``romtia`` for 300 ns      210
``burst``         ``romtia`` for 298 ns and a copy of    610
                  ``romtia_afe`` for the noise runs
``model``         5 short transistor decks, then the     218
                  model for 12.8 us and 0.4 us
``logic``         RTL around the model, reset test       6.4
================  ====================================  ========

The copy of the front end that the burst benches carry for their noise runs
costs about half again the transient's time (390 s without it in the same
conditions). ``.ci/run`` on a fresh clone of this release took 3788 s, against the
30 minutes that CI aims at: 230 s for ``signoff/crossed.toml``, 2222 s for the
rows of ``signoff/romtia.toml``, 1259 s for its three faults, of which the
bias-resistor fault's starved front end is stopped by the model bench after
900 s at slow_cold, and 27 s for ``signoff/tia_core.toml``.
