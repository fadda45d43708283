Design notes
============

These notes explain how romtia is put together and why, for a designer who
picks it up. Every figure is from a simulation of the schematics with the
kit's junction areas. Figures about one block come from its deck in
``benches/blocks`` (``make blocks CORNER=...``), and the tables from
``signoff run signoff/romtia.toml`` on the whole front end with the estimated
wire loads in ``romtia_afe``, unless a table says otherwise. Nothing is drawn
yet, so no figure here is from an extracted layout.

TIA
---

The main TIA is a CMOS inverter (``MP1`` 68/0.13 um, ``MN1`` 44/0.3 um) with
RF of 2.0 kOhm in rppd, shunted by the feedback NMOS ``MF`` (20/0.3 um) whose
gate is the hold node. At high gain the hold node is at 0 V and RF alone sets
the gain. At low gain it is near vdd and ``MF`` in triode brings the TIA down
to about 70 to 90 Ohm. The NMOS length of 0.3 um keeps the threshold off the
kit's short-channel roll-up and puts the inverter's trip point at 0.54 V at
typical. RF is 2.0 kOhm rather than 1.8 kOhm because rppd runs 10% low at the
fast corners and the TIA alone must keep 1.55 kOhm there.

The inverter is self-biased. Its current swings about twelvefold over the
corners (0.34 mA to 3.95 mA for main and replica), and a 120 fF MIM on
``tia_out`` holds the high-gain loop Q at 0.6 or more at fast_hot, where gm is
largest. At low gain RF drops fifteenfold and the loop would peak once the
pair loads ``tia_out``, so a gain-drop load (a shorted inverter at the same
trip point) is switched onto ``tia_out`` by the hold node and its complement.
It lowers the inverter's open-loop gain to about 3.5 and draws nothing at high
gain.

The replica is the same circuit at half scale (half widths, twice the
resistances, half the output MIM) with a 0.25 pF MIM in place of the
photodiode. It sees no light and gives the dark level ``tia_ref``. Supply
ripple reaches ``tia_out`` and ``tia_ref`` alike only if the two agree at
100 MHz, which is why the dummy copies the photodiode's capacitance.

Prepare and hold
----------------

``vgain`` charges the 20 pF prepare MIM (four 5 pF units) through a 500 Ohm
rppd. With the 200 Ohm source this is 14 ns (16.4 ns at slow_cold), so one
102 ns payload leaves at most 0.2% of the step. At the start edge a
transmission gate (8/20 um) shares the prepare MIM with the hold node (a
12.5 um square MIM plus the gates, about 0.37 pF), and the hold node lands
about 2% of the step short of ``vgain``. Half-size shorted dummies on the hold
side, driven by the opposite phase, cancel most of the injected charge.

The hold node is latched. The ``hold_b`` inverter (4/2 um), which also
switches the gain-drop loads, senses it, and a 2/1 um inverter feeds back.
During the pulse the charge on the prepare MIM overrides the latch. After the
pulse the latch pulls the hold node to the rail within about 1 ns, which
removes the sharing loss and the injection, and it supplies every current
that would otherwise move the held voltage: the open gate's subthreshold
leakage (tens of nanoamperes at fast_hot with the full supply across it), the
feedback gates' tunnelling in power-down, and the channel charge that leaves
the feedback MOS when the TIA powers down and returns when it wakes. The
latch runs from vdd, not through the TIA's power-down headers. Over 1 us of
power-down the held voltages move by microvolts (block deck
``tia_core_wake.sp`` at fast_hot), and over 10 us with the TIA on by
0.08 mV (``droop`` at fast_hot).

We paid for this with the analog hold. ``vgain`` is now a two-level input,
read against the latch's threshold (near vdd/2) at the start edge. The plan's
T-switch with a driven middle node was built first and worked, but it needed
a latch anyway at 85 C, and its weak latch slowed the switch to low gain at
slow_cold. Failures in ``doc/failures.rst`` tell that story.

Because the switch must override the latch, the latch does not switch at
vdd/2. A simulation of the bare latch, switch and capacitors made when the
latch was reviewed found that at the start edge prep must be above 0.80 V to
0.86 V to switch to low gain and below 0.22 V to 0.53 V to switch to high
gain (slow_cold and fast_hot), and that near those levels the latch resolves
slowly. So ``vgain`` must reach its new rail
well before the start edge. We ran ``switch`` at slow_cold with ``vgain``
stepped at a given time before the edge (a scratch copy of the bench):

.. list-table::
   :header-rows: 1

   * - ``vgain`` step before the edge
     - to high gain (ns)
     - to low gain (ns)
   * - 20 ns
     - no switch
     - no switch
   * - 40 ns
     - 1.88
     - 3.46
   * - 60 ns
     - 1.83
     - 2.96
   * - 80 ns
     - 1.82
     - 2.67
   * - 102 ns (the benches)
     - 1.81
     - 2.48

The datasheet asks for 80 ns.

A DC operating point of the latch can land on either state, so every bench
sets the hold node, by ``.ic`` for transients and by ``track`` with ``vgain``
at the held rail for the small-signal benches.

The monostable gates ``start`` with a delayed, inverted copy of itself. The
delay is a 4 kOhm rppd into a 97 fF MIM, read by a PMOS-heavy inverter whose
trip point follows vdd less the PMOS threshold, so the RC time shrinks at the
slow corner where the gates are slow. The pulse is 0.53 ns to 0.97 ns over
the corners. ``pulse`` and ``pulse_b`` leave through paths of matched delay
(an always-on pass gate against an inverter), so they move within about
13 ps of each other.

Pair, followers and bias
------------------------

The TIA's dark level is only 0.48 V to 0.61 V, so the NMOS pair (40/0.5 um,
ng 8) runs in weak inversion at about 0.11 mA a side, with 1.9 kOhm rppd loads
and 0.1 V left for its tail at slow_cold. The pair's gain gm RL tracks over
the corners because the constant-gm bias makes gm follow one over its rppd
resistor. The pair's input is about 110 fF, twice the first estimate, and the
TIA carries it in its output capacitance. Two NMOS followers (16/0.13 um) with
mirror sinks drive the 150 fF loads at 0.27 V to 0.35 V of common mode.

The bias is a constant-gm loop (reference ``MN1`` 10/0.5 um at 34 uA typical,
``MN2`` eight times wider over a 2.9 kOhm rppd) with a weak start-up kick that
lets go once the loop conducts. ``pd`` parks ``nbias`` at vss and ``pbias`` at
vdd. Its decoupling MIMs are 54 fF, small enough to start within 15 ns.

Loop figures over the corners
-----------------------------

The TIA's b1 is read from the phase slope of ``tia_out`` at 10 MHz in ``ac``,
and its Q from the frequency where that phase reaches 90 degrees, in the
whole front end with the pair on ``tia_out``. The plan asks for b1 of at most
330 ps and Q from 0.6 to 0.95 at high gain. These come from
``signoff run signoff/romtia.toml`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - b1 high (ps)
     - Q high
     - b1 low (ps)
     - Q low
     - Zt high (Ohm)
     - BW high (MHz)
     - Zt low (Ohm)
   * - typical
     - 219
     - 0.75
     - 85
     - 0.58
     - 4874
     - 864
     - 188
   * - slow_cold
     - 290
     - 0.89
     - 173
     - 0.57
     - 4612
     - 638
     - 218
   * - slow_hot
     - 281
     - 0.85
     - 153
     - 0.58
     - 4296
     - 671
     - 247
   * - fast_cold
     - 184
     - 0.65
     - 51
     - 0.58
     - 5215
     - 1033
     - 134
   * - fast_hot
     - 204
     - 0.65
     - 65
     - 0.58
     - 4651
     - 955
     - 190

Supply rejection and the photodiode dummy
-----------------------------------------

Supply ripple at 100 MHz reaches ``outp - outn`` at 0.025 V/V at typical but
0.099 V/V at fast_cold and 0.095 V/V at fast_hot, against 0.1 V/V. To
separate the dummy's share, ``psrr`` was run once at every corner with the
replica's 0.25 pF MIM replaced by an ideal 0.25 pF capacitor (a scratch copy
of the netlist, not a project configuration):

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM dummy (V/V)
     - exact dummy (V/V)
   * - typical
     - 0.025
     - 0.029
   * - slow_cold
     - 0.053
     - 0.031
   * - slow_hot
     - 0.049
     - 0.027
   * - fast_cold
     - 0.099
     - 0.032
   * - fast_hot
     - 0.095
     - 0.030

So the MIM's spread over the cap corners costs up to 0.07 V/V, a little more
than the 0.06 V/V the plan allowed, and it is what leaves fast_cold without
margin. The mismatch run (30 samples at typical) reads at most 0.059 V/V.
A current-biased inverter, which keeps the ripple off the input node, is the
plan's way to cut this term, and the layout must keep the dummy's wiring equal
to the input's.

Estimated wire loads
--------------------

Until the cells are drawn, ``romtia_afe`` adds these capacitances to ground,
scaled by its parameter ``wire_load``:

.. list-table::
   :header-rows: 1

   * - Net
     - Load (fF)
   * - ``iin``
     - 15
   * - ``tia_out``, ``tia_ref``
     - 10 each
   * - ``prep``
     - 20
   * - ``pulse``, ``pulse_b``
     - 10 each
   * - pair outputs
     - 8 each
   * - ``outp``, ``outn``
     - 15 each
   * - ``nbias``
     - 20

CPU time
--------

Each bench's CPU time at typical, from ``signoff sim signoff/romtia.toml
BENCH --corner typical`` under ``/usr/bin/time`` on this machine (one ngspice
thread a run). ``psrr`` includes its 30 mismatch samples. A whole
``signoff run signoff/romtia.toml`` over the five corners, with the mismatch
run and the planted fault, took 1 min 19 s on 8 cores and 8 min 47 s of CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU (s)
   * - ``ac``
     - 20 ns, then ac at both gains
     - 6.3
   * - ``noise``
     - 20 ns, then noise
     - 4.3
   * - ``psrr``
     - 20 ns, then ac, 31 runs
     - 90.8
   * - ``switch``
     - 4 copies for 40 ns, then ac
     - 52.6
   * - ``wake``
     - 4 copies for 1.1 us
     - 9.5
   * - ``startup``
     - 60 ns
     - 7.6
   * - ``power``
     - 2 copies for 20 ns
     - 6.1
   * - ``pd``
     - 200 ns
     - 2.5
   * - ``droop``
     - 2 copies for 10 us
     - 7.1
   * - ``burst``
     - 254 ns
     - 14.6
   * - ``burst_long``
     - 382 ns
     - 20.6
