Design failures
===============

Each failure met while designing, with its cause and the fix. Figures name the
deck or bench that showed them. All are schematic simulations.

TIA (tia_core)
--------------

Noise too high with a small inverter
   The first cut ran the main inverter at 0.5 mA and gave 220 nA rms of input
   noise for main and replica together (block deck ``tia_core_ac.sp``,
   typical). The inverter's channel noise dominated. Fix: inverters and
   headers doubled, now 186 nA for main and replica.

Loop Q too low at fast_hot after doubling the inverter
   The larger gm pulled the high-gain Q at fast_hot down to 0.48, below the
   0.6 floor. Fix: a 120 fF MIM on ``tia_out`` (60 fF on ``tia_ref``) lifts it
   to 0.60.

Low-gain transimpedance at slow_cold
   With a 10 um feedback NMOS the TIA alone gave 145 Ohm at slow_cold against
   130 Ohm. Its source sits near 0.48 V with the bulk at vss, so body effect
   eats the little overdrive left. Fix: 20 um and a stronger gain-drop load,
   now 92 Ohm.

RF too small at fast_hot
   With RF at 1.8 kOhm the TIA alone came to about 1.44 kOhm at fast_hot,
   because rppd is 10% low there. Fix: RF 2.0 kOhm.

Gain-drop load as a pass NMOS
   A pass NMOS gated by the hold node has its source at about 0.5 V and almost
   no overdrive at slow_cold. Fix: a shorted inverter with a PMOS header on
   ``hold_b`` and an NMOS footer on ``hold``.

Hold switch settling and sharing loss
   A 3/10 um transmission gate left 2.4% of the step after a 0.5 ns pulse at
   typical. Fix: 8/20 um. The larger gates then pushed the sharing loss to
   2.1%, so the hold MIM went from 14 to 12.5 um on a side (1.8%).

Hold lost through power-down (``wake_low``)
   In the whole front end the low-gain transimpedance came back 7.4% high
   after 1 us of power-down at fast_cold (``wake``, 59.9 ns, never settled in
   the window) and missed at fast_hot too. The held voltage fell 96 mV at
   power-down entry, drifted 28 mV more over the microsecond and came back
   14 mV short. The drift at -40 C is gate tunnelling: in power-down the
   feedback gates see the full supply across their oxide because their
   channels collapse to 0 V. At fast_hot the open transmission gate also
   leaks 32 to 82 nA (subthreshold, the full supply across it), so the hold
   moves 220 mV. Fix in progress: a T-switch with a driven middle node, and
   channels parked high in power-down.

Pulse generator (monostable)
----------------------------

Start-to-pulse delay
   The first gate took 353 ps from ``start`` to ``pulse`` at slow_cold against
   300 ps, with the static input on top of a narrow NMOS stack. Fix: ``start``
   on top with the lower nodes already discharged, wider stack and drivers
   (245 ps).

Pulse width spread
   The width ran from 0.64 ns (fast_hot) to 1.35 ns (slow_cold) against 0.5
   to 1.0 ns. The slow RC edge crossed the threshold inverter with almost no
   overdrive at slow_cold. Fix: a PMOS-heavy threshold inverter whose trip
   point follows vdd less the PMOS threshold, and no buffer in front of the
   RC (0.53 to 0.97 ns).

Late end of the pulse
   With the ``track`` PMOS next to ``hold_b``, the node between the two PMOS
   was left discharged and delayed the end of the pulse. Fix: ``track`` PMOS
   moved to the vdd side.

Pair, followers and bias
------------------------

Pair input capacitance
   At 0.8 mA a side with a 0.5 V input, the pair needed 160 to 320 um of
   width (0.4 to 0.8 pF on the TIA output). Fix: 0.11 mA a side and 40 um,
   which still gives 2.9 V/V and 2.5 GHz at slow_cold. The input is still
   101 to 125 fF against the 60 fF first assumed, which the TIA absorbs.

Follower output common mode
   The outputs sat at 0.24 V at typical because the followers' gate-source
   voltage was 0.75 V. Fix: wider followers at less current (0.30 V).

Follower leakage in power-down
   The followers drew 11.6 uA at fast_hot in power-down: the PMOS mirror
   leaked and the sinks multiplied it. Fix: a pull-up that parks the mirror
   line at vdd.

Bias start-up
   The bias took 29 ns to come within 5% (block deck, typical): a 1 uA kick, a
   weak pull-down and 96 fF of decoupling. Fix: stronger kick path and 54 fF
   MIMs (11.6 ns at typical and 15.0 ns at slow_cold in ``startup``).

Benches and measurement
-----------------------

Slicer framing
   The first slicer took its phase from the widest eye of the 1010 preamble
   alone, which can't tell two phases a bit apart. A chain delay above one bit
   then framed the payload two bits late and half the bits came out wrong
   (test ``test_slicer_reads_every_bit`` at 1.1 ns). Fix: the phase must also
   frame the first eight payload bits, as the MAC frames on its delimiter.

Floating hold nodes in the switch bench's check
   At slow_cold the small-signal check in ``switch`` needed ngspice's
   transient fallback for its operating point, because the four transient
   copies' hold nodes float in DC, where ``.ic`` does not hold them. Fix: their
   switches are closed by ``track`` for that phase too.
