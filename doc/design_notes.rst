Design notes
============

These notes explain how romtia is put together and why, for a designer who
picks it up. The figures come from simulations of the schematics with the
kit's junction areas and the estimated wire loads in ``romtia_afe``. Nothing
is drawn yet, so no figure here is from an extracted layout.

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
102 ns payload leaves at most 0.2% of the step. At the start edge the hold
switch shares the prepare MIM with the hold node (a 12.5 um square MIM plus
the gates, about 0.37 pF), and the held voltage lands 1.8% short of the step.
Half-size shorted dummies on the hold side, driven by the opposite phase,
keep the injected charge to a few millivolts.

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
