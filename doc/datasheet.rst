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
the payload. The gain of the burst must be on ``vgain`` before the edge:
0 V for high gain, vdd for low gain. ``vgain`` is a two-level input, and it
must reach its new rail at least 80 ns before the edge, because the 20 pF
prepare capacitor charges with 14 ns (16 ns at the slow corners) and the hold
latch switches only once prep is well past its threshold. The benches apply
the next burst's gain at the start of the current burst's payload, which
leaves 102 ns.

At the edge the monostable makes one pulse of 0.5 ns to 1.0 ns. The switch
moves the prepared voltage onto the hold node, and a latch then pulls the hold
node to its rail and keeps it there. The transimpedance is within 5% of its
final value within 3 ns of the edge. A falling ``start`` makes no pulse.
``start`` must come from a stiff driver (100 Ohm or less), because the pulse
width is set by an RC that starts at the pin.

With ``pd`` high the TIA, pair, followers and bias draw leakage only. The
monostable and the hold latch stay powered and the switch stays open, so the
held gain is kept for the next wake-up while ``vgain`` may change. A falling
``pd`` with ``start`` high makes no pulse. Light that reaches the photodiode in
power-down returns to vss through the TIA's NMOS.

``track`` closes the switch while ``pd`` is low, so that ``vgain`` sets the
gain directly. It serves production test and the small-signal benches. With
the latch, ``vgain`` must still be at a rail. A simulation of the bare latch,
switch and capacitors over the corners, made when the latch was reviewed,
switched in track mode at 0.79 V to 1.07 V going up and 0.21 V to 0.36 V going
down.

Characteristics
---------------

The figures come from ``signoff run signoff/romtia.toml`` on the schematics
with estimated wire loads (no layout is drawn yet). "Range" is over the five
corners of process, supply (1.08 V to 1.32 V) and temperature (-40 C to
85 C). Rows the specification sets at one corner only have that corner's
figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Range
     - Unit
     - Limit
   * - High-gain transimpedance, 10 MHz
     - 4870
     - 4300 to 5210
     - Ohm
     - at least 3000
   * - High-gain -3 dB bandwidth
     - 864
     - 638 to 1030
     - MHz
     - at least 600
   * - Low-gain transimpedance, 10 MHz
     - 188
     - 134 to 246
     - Ohm
     - at most 300
   * - Peaking at the TIA output, high gain
     - 0.105
     - at most 0.673
     - dB
     - at most 1
   * - Peaking at the TIA output, low gain
     - below 0.01
     - below 0.01
     - dB
     - at most 1
   * - Input noise, high gain, to 833 MHz (.noise estimate)
     - 194
     - 161 to 219
     - nA rms
     - at most 250
   * - Start edge to 5% of final, to high gain
     - 1.26
     - 0.636 to 1.81
     - ns
     - at most 3
   * - Start edge to 5% of final, to low gain
     - 1.46
     - 0.976 to 2.48
     - ns
     - at most 3
   * - Wake-up after 1 us of power-down, high gain held
     - 12.4
     - 5.62 to 16.3
     - ns
     - at most 30
   * - Wake-up after 1 us of power-down, low gain held
     - 12.7
     - 5.48 to 16.4
     - ns
     - at most 30
   * - Bias start-up from 0 V
     - 11.6
     - 9.61 to 15
     - ns
     - at most 20
   * - Supply ripple to outp - outn, 100 MHz, high gain
     - 0.0248
     - 0.0248 to 0.0989
     - V/V
     - at most 0.1
   * - Supply power, high gain
     - 3.82
     - typical only
     - mW
     - at most 12
   * - Supply power, low gain
     - 4.24
     - typical only
     - mW
     - at most 12
   * - Supply current in power-down
     - not run
     - 8.73 at fast_hot
     - uA
     - under 20 (stretch)
   * - Held gain voltage change over 10 us
     - not run
     - 0.0758 at fast_hot
     - mV
     - under 10 (stretch)
   * - Supply ripple, 30 mismatch samples at typical
     - 
     - at most 0.0593
     - V/V
     - at most 0.1
   * - Bits decided right, weak and strong PRBS7 bursts
     - 254 of 254
     - 254 at every corner
     - bits
     - all
   * - Bits decided right, weak, strong and weak bursts
     - 381 of 381
     - typical only
     - bits
     - all

Limitations
-----------

- The figures are schematic figures. The specification asks for the
  transimpedance, bandwidth, noise and supply-rejection rows on the extracted
  layout of ``tia_core``, which is not drawn yet.
- Supply rejection has no margin at the fast corners (0.099 V/V at fast_cold
  against 0.1 V/V), mostly from the photodiode dummy's MIM, which moves 10%
  over the cap corners while the photodiode does not.
- ``vgain`` is a two-level input with a setup time of 80 ns before the start
  edge. Intermediate voltages do not give intermediate gains.
- The low-gain transimpedance is not linear: at slow_cold it is 2.25% higher
  at 30 uA than for small signals.
- The noise figure is an estimate from ``.noise`` on the small-signal
  operating point, because ngspice has no noise in transient.
- The wake-up sequencing logic that turns the MAC's requests into ``pd`` and
  ``start`` is not part of this release.
