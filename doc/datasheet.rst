romtia datasheet
================

romtia is a burst-mode transimpedance front end for the upstream receiver of
a PON OLT. It takes 1.25 Gb/s bursts from an external photodiode and gives the
MAC's slicer on the same die a differential voltage. The gain is set for each
burst in advance. During one burst the MAC puts the next burst's gain on
``vgain``, where it charges a 20 pF prepare capacitor, and the burst-start
request moves it onto a latched hold node that drives the TIA's feedback MOS.
The gain is therefore right within about 2.5 ns of the request, with no gain
loop. A small block of logic in the MAC's 125 MHz clock domain handles
power-down and wake-up and passes the start request with no clock latency.
romtia is built from IHP SG13G2 sg13_lv MOS with the kit's rppd resistors, MIM
capacitors and standard cells, and runs from 1.08 V to 1.32 V and -40 C to
85 C.

Block diagram
-------------

::

   clk, rst_n, pd_req, start_req --[wake_seq: start gate, pd register, ready count]-- start, pd, ready
   vgain --[Rprep, Cprep]-- prep --+
   start, track --[monostable]-- pulse, pulse_b --[hold switch]-- hold (latched) --+-- feedback MOS, gain-drop load (main)
                                                                                   +-- feedback MOS, gain-drop load (replica)
   vdd --[supply_filter: three RC rails]-- vtia (both TIAs, bias), vlatch (hold latch), vgd (gain-drop loads)
   iin --[TIA: inverter, RF || MOS]------------------- tia_out --+
         [replica TIA, full scale, 0.5 pF dummy] ------ tia_ref --+--[diff pair]--[followers]-- outp, outn
   pd --[constant-gm bias]-- nbias; pd also to the TIA's power switches and the pulse gate

The output is referenced to the dark level. The replica sees no light, so
with no light ``outp - outn`` is close to zero and a burst moves it one way
only (positive for light).

Pins
----

The cell to place is ``romtia`` (``netlist/romtia.spice``). Its analog part,
``romtia_afe``, can also be placed alone, with ``start`` and ``pd`` in place
of the logic's pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``iin``
     - input
     - 0 to 300 uA into the pin: up to 100 uA at high gain, 100 to 300 uA at
       low gain
     - photodiode anode (the photodiode and its pad are 0.5 pF)
   * - ``outp``, ``outn``
     - output
     - common mode 0.25 V to 0.65 V
     - differential output, rated for 150 fF on each
   * - ``vgain``
     - input
     - 0 V or vdd, from at most 200 Ohm
     - next burst's gain: 0 V gives high gain, vdd gives low gain
   * - ``clk``
     - input
     - CMOS, 125 MHz
     - the MAC's clock
   * - ``rst_n``
     - input
     - CMOS, active low
     - asynchronous reset, which powers the front end down
   * - ``pd_req``
     - input
     - CMOS, from a rising-edge flop of ``clk``
     - power-down request, active high
   * - ``start_req``
     - input
     - CMOS, from a rising-edge flop of ``clk``
     - a rising edge starts a burst: it moves the prepared gain onto the
       hold node
   * - ``ready``
     - output
     - CMOS
     - high once the front end has woken and takes a start request
   * - ``track``
     - input
     - CMOS
     - test mode: holds the switch closed, so ``vgain`` sets the gain
       directly. Tie low in use
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V
     - shared with the MAC

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.08 V to 1.32 V
   * - Junction temperature
     - -40 C to 85 C
   * - Photodiode and pad capacitance
     - 0.5 pF
   * - Photocurrent
     - 1 uA to 300 uA (weak burst 10 and 1 uA, strong burst 300 and 30 uA,
       for a one and a zero)
   * - Load on ``outp`` and ``outn``
     - 150 fF each
   * - Source of ``vgain``
     - at most 200 Ohm, at its new rail 80 ns before the ``start_req`` edge
   * - Clock
     - 125 MHz, requests launched by its rising edge

Operation
---------

A burst starts with a rising edge on ``start_req``, launched by a rising
clock edge. Its 1010 preamble follows, then the payload. The burst's gain must
be on ``vgain`` before the edge: 0 V for high gain, vdd for low gain. The
start request passes one AND gate (``sg13g2_and2_2``) of the logic and
reaches the front end 0.09 ns to 0.21 ns later. There the monostable makes one
pulse of 0.5 ns to 1.0 ns, the switch moves the prepared voltage onto the
hold node, and a latch whose feedback is off during the pulse pulls the hold
node to its rail and keeps it there. The transimpedance is within 5% of its
final value within 2.56 ns of the request at every corner. A falling
``start_req`` does nothing, and ``start_req`` may stay high for a cycle or
longer.

A rising ``pd_req`` powers the front end down at the next falling clock edge,
so a burst started on the same rising edge finishes its pulse first. In
power-down the TIA, pair, followers and bias draw leakage only, and the
logic stops the clock of every register but the one that holds ``pd``, so
the MAC's clock may keep running. The monostable and the hold latch stay
powered and the switch stays open, so the held gain is kept for the next
wake-up while ``vgain`` changes. Start requests are blocked during
power-down. After ``pd_req`` falls, the front end wakes at the
next falling clock edge, and ``ready`` rises four clock cycles (32 ns) later,
after the front end has settled. The start gate opens again once
``start_req`` has been seen low at a falling clock edge after ``pd`` has
fallen. A ``start_req`` held high through power-down, or raised during it,
therefore moves no gain, and the MAC must take ``start_req`` low before the
next burst. The gate can open one falling edge after ``pd`` falls, before the
front end has woken and before ``ready``, so the MAC must wait for ``ready``
before its first start request after power-down. Reset gives power-down.

The hold latch powers up in either state, so the gain is undefined after
power-on until the first start request, which sets it from ``vgain`` like any
other. Every burst begins with a start request, so the first burst has its
gain as long as ``vgain`` meets its setup time.

``track`` closes the switch while the front end is awake, so that ``vgain``
sets the gain directly. It serves production test and the small-signal
benches, and must be tied low in use.

Timing
------

::

   clk        _|^|_|^|_|^|_|^|_|^|_ ... _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_
   vgain      ==X=============================== (at its rail 80 ns or more before start_req)
   start_req  ______________________________________/^^^^^^^\__________________
   pd_req     ^^^^^^^\_________________________________________________________
   pd (inner) ^^^^^^^^^\_______________________________________________________
   ready      ____________________________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
                       |<----- 32 ns ---->|
   hold                                                 ==X====================
                                            request to 5% of final: 2.56 ns at most

.. list-table::
   :header-rows: 1

   * - Interval
     - Value
   * - ``vgain`` at its new rail before the ``start_req`` edge
     - at least 80 ns
   * - ``start_req`` edge to transimpedance within 5%
     - at most 2.56 ns (3 ns limit)
   * - ``pd_req`` falling to ``ready`` rising
     - 4 clock cycles after ``pd`` falls (36.18 ns at typical, from ``pd_req``)
   * - ``pd`` falling to transimpedance within 5% of its value before
       power-down
     - at most 15.8 ns (30 ns limit)
   * - ``pd_req`` rising to power-down
     - the next falling clock edge

Characteristics
---------------

Every figure comes from ``signoff run signoff/romtia.toml`` in the CI run of
this release. "Worst" is over the five corners of process, supply
(1.08 V to 1.32 V) and temperature (-40 C to 85 C), or over the mismatch
samples where the row says so. ``tia_core`` is simulated from its extracted
layout (Magic, capacitance only), the other cells from their schematics with
estimated wiring between the blocks, and ``wake_seq`` from its routed gate
netlist in the kit's standard cells. Rows that the specification sets at one
corner have that corner's figure only, and a limit marked "own" is the
project's, not the specification's. The crossed corners are in the design
notes.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 18 8 22

   * - Parameter
     - Limit
     - Typical
     - Worst (where)
     - Unit
     - Source (bench)
   * - High-gain transimpedance, 10 MHz
     - at least 3000
     - 4694
     - 4248 (slow_hot)
     - Ohm
     - extracted ``tia_core`` (``ac``)
   * - High-gain -3 dB bandwidth
     - at least 600
     - 832.8
     - 655.1 (slow_cold)
     - MHz
     - extracted ``tia_core`` (``ac``)
   * - High-gain -3 dB bandwidth, margin for the leaves still to draw
     - at least 690 (own)
     - 832.8
     - 655.1 (slow_cold)
     - MHz
     - extracted ``tia_core`` (``ac``)
   * - Low-gain transimpedance, 10 MHz, small signal
     - at most 300
     - 74.72
     - 116.9 (slow_hot)
     - Ohm
     - extracted ``tia_core`` (``ac``)
   * - Low-gain transimpedance over the strong burst (30 to 300 uA), hold latched
     - at most 300 (own)
     - 89.68
     - 179.2 (slow_cold)
     - Ohm
     - extracted ``tia_core`` (``strong``)
   * - Peaking at the TIA output, high gain
     - at most 1
     - 0.0435
     - 0.3101 (slow_cold)
     - dB
     - extracted ``tia_core`` (``ac``)
   * - Peaking at the TIA output, low gain
     - at most 1
     - 6.33e-05
     - 0.000126 (slow_cold)
     - dB
     - extracted ``tia_core`` (``ac``)
   * - Input noise, high gain, to 833 MHz (.noise estimate)
     - at most 250
     - 163.4
     - 189.2 (slow_hot)
     - nA rms
     - extracted ``tia_core`` (``noise``)
   * - ``start_req`` to 5% of final, to high gain
     - at most 3
     - 1.332
     - 2.054 (slow_cold)
     - ns
     - extracted ``tia_core``, logic as gates (``switch``)
   * - ``start_req`` to 5% of final, to low gain
     - at most 3
     - 1.611
     - 2.558 (slow_cold)
     - ns
     - extracted ``tia_core``, logic as gates (``switch``)
   * - ``start_req`` to ``start`` (logic's start gate)
     - at most 0.5 (own)
     - 0.1320
     - 0.2049 (slow_cold)
     - ns
     - gate netlist (``switch``)
   * - ``start`` to 5% of final, to high gain, 10 mismatch samples at slow_cold
     - at most 2.5 (own)
     - 
     - 1.733 (slow_cold sample 6)
     - ns
     - extracted ``tia_core`` (``switch_afe``)
   * - ``start`` to 5% of final, to low gain, 10 mismatch samples at slow_cold
     - at most 2.5 (own)
     - 
     - 2.321 (slow_cold sample 1)
     - ns
     - extracted ``tia_core`` (``switch_afe``)
   * - Wake-up after 1 us of power-down, high gain held
     - at most 30
     - 11.40
     - 14.14 (slow_cold)
     - ns
     - extracted ``tia_core`` (``wake``)
   * - Wake-up after 1 us of power-down, low gain held
     - at most 30
     - 13.17
     - 15.81 (slow_cold)
     - ns
     - extracted ``tia_core`` (``wake``)
   * - Bias start-up from 0 V
     - at most 20
     - 10.02
     - 15.41 (slow_cold)
     - ns
     - extracted ``tia_core`` (``startup``)
   * - Supply ripple to ``outp - outn``, 100 MHz, high gain, dark
     - at most 0.1
     - 0.00174
     - 0.0217 (fast_cold)
     - V/V
     - extracted ``tia_core`` (``psrr``)
   * - Supply ripple, dark, 30 mismatch samples at typical
     - at most 0.1
     - 
     - 0.00962 (typical sample 12)
     - V/V
     - extracted ``tia_core`` (``psrr``)
   * - Supply ripple, dark, 30 mismatch samples at fast_cold
     - at most 0.1 (own)
     - 
     - 0.0287 (fast_cold sample 12)
     - V/V
     - extracted ``tia_core`` (``psrr``)
   * - Supply ripple, high gain latched, 10 uA steady
     - at most 0.05 (own)
     - 0.0200
     - 0.0471 (slow_cold)
     - V/V
     - extracted ``tia_core`` (``psrr_lit``)
   * - Supply ripple, high gain latched, 10 uA, 30 mismatch samples at slow_cold
     - at most 0.1 (own)
     - 
     - 0.0547 (slow_cold sample 8)
     - V/V
     - extracted ``tia_core`` (``psrr_lit``)
   * - Supply ripple, low gain latched, 300 uA steady
     - at most 0.1 (own)
     - 0.0207
     - 0.0451 (slow_cold)
     - V/V
     - extracted ``tia_core`` (``strong``)
   * - Supply power, high gain
     - at most 12
     - 3.509
     - typical only
     - mW
     - extracted ``tia_core`` (``power``)
   * - Supply power, low gain
     - at most 12
     - 4.314
     - typical only
     - mW
     - extracted ``tia_core`` (``power``)
   * - Supply current in power-down, clock running (stretch)
     - under 20
     - 
     - 12.08 (fast_hot)
     - uA
     - extracted ``tia_core``, logic as gates (``pd``)
   * - Held gain voltage change over 10 us (stretch)
     - under 10
     - 
     - 0.0528 (fast_hot)
     - mV
     - extracted ``tia_core`` (``droop``)
   * - Dark differential offset, 10 mismatch samples at slow_cold
     - at most 20 (own)
     - 
     - 7.961 (slow_cold sample 10)
     - mV
     - extracted ``tia_core`` (``offset``)
   * - Bits decided right, weak and strong bursts (of 254)
     - at least 254
     - 254
     - 254 (typical)
     - bits
     - extracted ``tia_core``, logic as gates (``burst``)
   * - Bits decided right, weak, strong and weak bursts (of 381)
     - at least 381
     - 381
     - typical only
     - bits
     - extracted ``tia_core``, logic as gates (``burst_long``)
   * - Weak burst's payload eye over the rms output noise at high gain
     - at least 14 (own)
     - 54.26
     - 44.49 (slow_hot)
     - times
     - extracted ``tia_core``, logic as gates (``burst``)
   * - Strong burst's payload eye over the rms output noise at low gain
     - at least 14 (own)
     - 63.14
     - 38.85 (fast_cold)
     - times
     - extracted ``tia_core``, logic as gates (``burst``)
   * - ``pd_req`` falling to ``ready`` rising
     - at least 30 (own)
     - 36.18
     - typical only
     - ns
     - extracted ``tia_core``, logic as gates (``pd_start``)
   * - Model's high-gain bandwidth against the transistors'
     - at most 15
     - 0.4527
     - 0.5425 (fast_cold)
     - %
     - model, fitted to extracted ``tia_core`` (``model``)
   * - Bits decided right by the model, 100 bursts (of 12700)
     - at least 12700
     - 12700
     - 12700 (typical)
     - bits
     - model, fitted to extracted ``tia_core`` (``model``)
   * - Bits decided right by the model, datasheet drive (of 381)
     - at least 381 (own)
     - 381
     - 381 (typical)
     - bits
     - model, fitted to extracted ``tia_core`` (``model``)
   * - Model's CPU time per simulated ns over the transistors'
     - at most 0.02 (own)
     - 0.00314
     - 0.00363 (fast_hot)
     - ratio
     - model, fitted to extracted ``tia_core`` (``model``)

Application notes
-----------------

**Two-level gain.** ``vgain`` is a two-level input. The hold node is latched
to a rail, so an intermediate voltage gives one gain or the other, not a gain
between them. The prepare capacitor charges with 14 ns (16 ns at the slow
corners), and the latch switches only once the prepared voltage is well past
its threshold, so ``vgain`` must reach its new rail at least 80 ns before the
``start_req`` edge. Our benches change ``vgain`` at the start of the current
burst's payload, which leaves at least 102 ns.

**Photocurrent range of each gain.** High gain serves bursts whose one lies
from about 3 uA to 100 uA, and low gain those from 100 uA to 300 uA, each
zero at a tenth of its one. There the payload eye is at least 14 times the
rms output noise of the gain at slow_cold, and every bit is decided. A strong
burst (300 and 30 uA) at high gain overloads the pair and decides only 120 of
127 bits at slow_cold. The MAC must therefore set each burst's gain from its
known power, and bursts of unknown power (discovery, ranging) need the
automatic gain mode that is a later step. The figures are from ``make
gain-range`` at typical and slow_cold, in the design notes.

**Gain at power-on.** Apply ``vgain`` 80 ns before the first ``start_req``
after power-on. Bursts that start before it have an undefined gain.

**Output common mode and offset.** The output common mode is 0.29 V to 0.52 V
over the corners, dark (the ``model`` bench's operating points, extracted
``tia_core``). With no light ``outp - outn`` is within a few
microvolts of zero on the nominal devices, and mismatch leaves a dark offset
of up to 8.0 mV (worst of 10 samples at slow_cold). The slicer must accept
at least 20 mV of offset at its input.

**Slicer threshold.** A burst moves the output one way only, so the slicer
takes its threshold from the preamble: the mean of the ones and the zeros of
the second half of the 1010 preamble. Our benches decide every payload bit
this way, at a sampling phase learned from the same preamble.

**Start requests.** ``start_req`` must come from a rising-edge flop of
``clk`` and reach the pin within 2 ns, because the logic's enable changes on
the falling edge. It goes through one gate to the front end, so it needs no
setup to the clock beyond that.

Behavioural model
-----------------

``model/romtia_afe.va`` (module ``romtia_afe_va``, compiled by OpenVAF) has
the ports of ``romtia_afe`` and takes ``vgain``, ``start``, ``track`` and
``pd`` as the chip does: a prepare RC from ``vgain``, a pulse made from
``start`` and a delayed copy of it, and a hold node that follows the prepared
voltage during the pulse and is latched to the nearer rail after it. A
testbench therefore drives it exactly as it drives the chip. Its parameters
(the prepare RC, the pulse, the switch, two poles and a transimpedance at
each gain, the gain-switch and wake-up time constants, the output common
mode and offset) are fitted to the transistors by the ``model`` bench at each
corner, the low gain from the strong burst's swing. Its defaults are the
typical fit. In the CI run of this release its high-gain bandwidth agrees with the transistors' within 0.54% at every corner, it decides all 12,700 payload bits of 100 alternating strong and weak bursts and all 381 of weak, strong and weak bursts driven as this datasheet drives the chip at every corner, at 0.28% to 0.36% of the transistors' CPU time per simulated nanosecond (``model`` bench).

Plots
-----

The plots are made by ``make plots`` (``romtia_measure/plots.py``) from the
runs of ``signoff sim`` that the Makefile names, with ``tia_core`` extracted
and the other cells as schematics. The layout plot is made by ``make
layout-plot`` from the built GDS.

.. image:: plots/transimpedance.png

.. image:: plots/switch.png

.. image:: plots/wake.png

.. image:: plots/supply_ripple.png

.. image:: plots/noise.png

.. image:: plots/eye.png

.. image:: plots/tia_core_layout.png

Limitations
-----------

- Only ``tia_core`` is drawn, and it is extracted with capacitance only. The
  other cells and the logic are schematics and gate netlists, with the wiring
  between blocks estimated. The macro's floorplan, its assembled GDS, LEF and
  Liberty view are not built yet.
- The high-gain bandwidth meets the specification's 600 MHz, but not our own
  floor of 690 MHz kept for the wiring of the leaves still to be drawn
  (655.1 MHz at slow_cold).
- The low-gain transimpedance is not linear: the small-signal figure is lower
  than the strong burst's swing, and at slow_cold the final low gain of a
  switch at 30 uA is 10.1% above the small-signal one.
- At the crossing of fast NMOS and slow PMOS at 1.08 V and -40 C the
  small-signal low gain is only 11 Ohm (42.6 Ohm over the strong burst's
  swing), near the point where the TIA's low gain would change sign.
- The noise figures are estimates from ``.noise`` on an operating point,
  because ngspice has no noise in transient.
