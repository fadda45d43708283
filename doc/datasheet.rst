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
   start, track --[monostable]-- pulse, pulse_b --[hold switch]-- hold (latched) --+-- feedback MOS, gain-drop load (main)
                                                                                   +-- feedback MOS, gain-drop load (replica)
   vdd --[66 Ohm, 90 pF]-- vtia --> both TIAs
   iin --[TIA: inverter, RF || MOS]------------------- tia_out --+
         [replica TIA, full scale, 0.5 pF dummy] ------ tia_ref --+--[diff pair]--[followers]-- outp, outn
   pd --[constant-gm bias]-- nbias; pd also to the TIA's power switches and the pulse gate

The output is referenced to the dark level. The replica sees no light, so
with no light ``outp - outn`` is close to zero and a burst moves it one way
only (positive for light). The slicer takes its threshold from the burst's
preamble. Mismatch leaves a dark offset of up to 20 mV at the output (11.6 mV
worst of 10 samples at slow_cold in ``signoff run``, 12.7 mV of 10 at
fast_cold in a scratch run of ``offset``), which the
slicer's input must accept.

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
     - 0 V or vdd, from at most 200 Ohm, at its new rail 80 ns before the
       start edge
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
moves the prepared voltage onto the hold node, and a latch, whose feedback is
off during the pulse, then pulls the hold node to its rail and keeps it
there. The transimpedance is within 5% of its final value within 2.2 ns of
the edge at every corner, which leaves 0.8 ns of the 3 ns for the gate that
drives ``start``. A falling ``start`` makes no pulse.
``start`` must come from a stiff driver (100 Ohm or less), because the pulse
width is set by an RC that starts at the pin.

The hold latch powers up in either state, so the gain is undefined after
power-on until the first start edge, which sets it from ``vgain`` like any
other. ``pd`` must not rise within 2 ns after a rising ``start``, because a
pulse cut short can leave the hold node between the latch's switching levels.

With ``pd`` high the TIA, pair, followers and bias draw leakage only. The
monostable and the hold latch stay powered and the switch stays open, so the
held gain is kept for the next wake-up while ``vgain`` may change. A falling
``pd`` with ``start`` high makes no pulse. Light that reaches the photodiode in
power-down returns to vss through the TIA's NMOS.

``track`` closes the switch while ``pd`` is low, so that ``vgain`` sets the
gain directly. It serves production test and the small-signal benches. The
latch's feedback is off while the switch is closed, so in track mode the hold
node follows ``vgain`` (within 0.013 mV in the small-signal benches).

Characteristics
---------------

The figures come from ``signoff run signoff/romtia.toml`` with ``tia_core``
simulated from its extracted layout (Magic, capacitance only) and the other
cells as schematics with estimated wire loads between the blocks. "Range" is
over the five corners of process, supply (1.08 V to 1.32 V) and temperature
(-40 C to 85 C). Rows the specification sets at one corner only have that
corner's figure. The crossed corners (slow NMOS with fast PMOS and the
reverse, passives against transistors, low supply when hot) are in the design
notes, and ``signoff/crossed.toml`` holds the two rows that have the least
margin there.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Range
     - Unit
     - Limit
     - Source
   * - High-gain transimpedance, 10 MHz
     - 4841
     - 4331 to 5150
     - Ohm
     - at least 3000
     - extracted
   * - High-gain -3 dB bandwidth
     - 837
     - 662 to 970
     - MHz
     - at least 600
     - extracted
   * - Low-gain transimpedance, 10 MHz
     - 123
     - 77 to 185
     - Ohm
     - at most 300
     - extracted
   * - Peaking at the TIA output, high gain
     - 0.044
     - at most 0.304
     - dB
     - at most 1
     - extracted
   * - Peaking at the TIA output, low gain
     - below 0.01
     - below 0.01
     - dB
     - at most 1
     - extracted
   * - Input noise, high gain, to 833 MHz (.noise estimate)
     - 162
     - 137 to 188
     - nA rms
     - at most 250
     - extracted
   * - Start edge to 5% of final, to high gain
     - 1.14
     - 0.69 to 1.69
     - ns
     - at most 3
     - extracted
   * - Start edge to 5% of final, to low gain
     - 1.35
     - 0.94 to 2.16
     - ns
     - at most 3
     - extracted
   * - Wake-up after 1 us of power-down, high gain held
     - 12.8
     - 10.2 to 16.3
     - ns
     - at most 30
     - extracted
   * - Wake-up after 1 us of power-down, low gain held
     - 14.0
     - 11.1 to 17.9
     - ns
     - at most 30
     - extracted
   * - Bias start-up from 0 V
     - 12.2
     - 9.8 to 15.9
     - ns
     - at most 20
     - extracted
   * - Supply ripple to outp - outn, 100 MHz, high gain
     - 0.0020
     - 0.0020 to 0.0226
     - V/V
     - at most 0.1
     - extracted
   * - Supply ripple, 30 mismatch samples at typical
     - 
     - at most 0.009
     - V/V
     - at most 0.1
     - extracted
   * - Supply ripple, 30 mismatch samples at fast_cold
     - 
     - at most 0.030
     - V/V
     - at most 0.1
     - extracted
   * - Supply power, high gain
     - 3.60
     - typical only
     - mW
     - at most 12
     - extracted
   * - Supply power, low gain
     - 4.45
     - typical only
     - mW
     - at most 12
     - extracted
   * - Supply current in power-down
     - not run
     - 9.13 at fast_hot
     - uA
     - under 20 (stretch)
     - extracted
   * - Held gain voltage change over 10 us
     - not run
     - 0.038 at fast_hot
     - mV
     - under 10 (stretch)
     - extracted
   * - Dark differential offset, 10 mismatch samples at slow_cold
     - 
     - at most 11.6
     - mV
     - at most 20 (slicer input)
     - extracted
   * - Output common mode, dark (a copy of ``ac`` that prints it)
     - 0.38
     - 0.28 to 0.50
     - V
     - 0.25 to 0.65
     - extracted
   * - Bits decided right, weak and strong PRBS7 bursts
     - 254 of 254
     - 254 at every corner
     - bits
     - all
     - extracted
   * - Bits decided right, weak, strong and weak bursts
     - 381 of 381
     - typical only
     - bits
     - all
     - extracted

Limitations
-----------

- The TIA core is extracted with capacitance only, and the wiring between the
  blocks is estimated. The other cells are not drawn.
- ``vgain`` is a two-level input with a setup time of 80 ns before the start
  edge. Intermediate voltages do not give intermediate gains.
- The low gain has no margin at the crossing of slow NMOS and fast PMOS at
  1.08 V and -40 C: 283 Ohm nominal, and up to 299.7 Ohm over 10 mismatch
  samples there.
- The low-gain transimpedance is not linear: at slow_cold it is 5.8% higher
  at 30 uA than for small signals (0.55% at 3 uA).
- The noise figure is an estimate from ``.noise`` on the small-signal
  operating point, because ngspice has no noise in transient.
- The wake-up sequencing logic that turns the MAC's requests into ``pd`` and
  ``start`` is not part of this release.
