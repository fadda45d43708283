romtia datasheet
================

romtia is a burst-mode transimpedance front end for the upstream receiver of
a PON OLT. It takes 1.25 Gb/s bursts from an external photodiode and gives the
slicer on the same die a differential voltage. Its gain is set for each burst
in advance: during one burst the next burst's gain voltage is prepared on a
20 pF capacitor, and the burst-start edge moves it onto the hold node that
drives the TIA's feedback MOS. The gain is therefore right within a few bits
of the start edge, without a gain loop. It is built from IHP SG13G2 sg13_lv
MOS with the kit's rppd resistors and MIM capacitors, and runs from 1.08 V to
1.32 V and -40 C to 85 C.

Block diagram
-------------

::

   vgain --[Rprep, Cprep]-- prep --+
   start, track --[monostable]-- pulse, pulse_b --[hold switch]-- hold --+-- feedback MOS, gain-drop load (main)
                                                                         +-- feedback MOS, gain-drop load (replica)
   iin --[TIA: inverter, RF || MOS]-------------- tia_out --+
         [replica TIA, half scale, 0.25 pF dummy] tia_ref --+--[diff pair]--[followers]-- outp, outn
   pd --[constant-gm bias]-- nbias; pd also to the TIA's power switches and the pulse gate

The output is referenced to the dark level. The replica sees no light, so
with no light ``outp - outn`` is close to zero and a burst moves it one way
only (positive for light). The slicer takes its threshold from the burst's
preamble.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``iin``
     - input
     - 0 to 300 uA into the pin
     - photodiode anode (the photodiode and pad are 0.5 pF)
   * - ``outp``, ``outn``
     - output
     - common mode 0.25 V to 0.65 V
     - differential output, rated for 150 fF on each
   * - ``vgain``
     - input
     - 0 V to vdd, from at most 200 Ohm
     - next burst's gain: 0 V gives high gain, vdd gives low gain
   * - ``start``
     - input
     - CMOS, from at most 100 Ohm
     - a rising edge moves the prepared gain onto the hold node
   * - ``track``
     - input
     - CMOS
     - test mode: holds the switch closed, so ``vgain`` sets the gain
       directly. Tie low in use
   * - ``pd``
     - input
     - CMOS
     - power-down, active high
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V
     - shared with the MAC

Operation
---------

A burst starts with a rising edge on ``start``. Its 1010 preamble follows, then
the payload. The gain of the burst must be on ``vgain`` before the edge, for
at least 100 ns so that the 14 ns prepare time constant (16 ns at the slow
corners) has settled. The benches apply the next burst's gain at the start of
the current burst's payload, which leaves one payload (102 ns) for it.

At the edge the monostable makes one pulse of 0.5 ns to 1.0 ns. The switch
shares the 20 pF prepare capacitor with the hold node (about 0.37 pF), so the
held voltage lands about 2% of the step short of ``vgain``. The transimpedance
is within 5% of its final value within 3 ns of the edge. A falling ``start``
makes no pulse, and ``start`` must come from a stiff driver (100 Ohm or less),
because the pulse width is set by an RC that starts at the pin.

With ``pd`` high the TIA, pair, followers and bias draw leakage only. The
monostable stays powered and holds the switch open, so the held gain is kept
for the next wake-up, and ``vgain`` may change meanwhile. A falling ``pd``
with ``start`` high makes no pulse.

``track`` closes the switch while ``pd`` is low. It serves production test and
the small-signal benches, which set the gain by it.
