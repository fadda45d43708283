Design review
=============

The plan was reviewed before any circuit was designed, from the specification
and the plan alone, by working concrete cases through it (R1 to R8). A second
reading added two cases (S1 and S2). The latched hold node changed the
architecture, and that change was reviewed the same way from the
specification, the plan and a description of the change (L1 and L2). The
landed front end was then read and run at crossed corners and over mismatch
(C1 to C7). Its fixes changed the architecture again (supply filter,
full-scale replica, clocked latch), and a fresh reviewer who saw only the
specification, the plan and a description of the change found B1 and B2. One
more reading of the plan and the landed design ahead of the logic, the model
and the top level found D1 to D5. D2 and D3 had been met by the fixes of C1 and
C7, and D1, D4 and D5 are in the table. The whole front end was then run with
real bursts, the hold latched and the logic in place, with short decks beside
the project's benches (E1 to E7), and a fresh reading of the updated plan found
F1 to F5. F3 and F5 belong to drawing the other leaves, a later step. The
repairs changed the supply plan (the bias on ``vtia``, the latch and the
gain-drop loads on rails of their own) and gated the logic's clock, and a
fresh reviewer who saw only the specification, the plan and a description of
the change worked cases through it by hand (G1 to G6). Figures
in the table come from ``signoff run`` on ``signoff/romtia.toml`` and
``signoff/crossed.toml``, with ``tia_core`` extracted from its layout and
the other cells as schematics, unless a row names another run. Each fault is
kept here with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ``vgain`` driven through 2 kOhm charges the 20 pF prepare capacitor
       with 60 ns (68 ns at wcs). After one 102 ns payload it reaches about
       80% of its step, so at slow_cold a step to low gain leaves the feedback
       MOS below threshold and about 3 kOhm where 300 Ohm is meant.
     - Serious
     - ``vgain`` comes from at most 200 Ohm and Rprep is 500 Ohm, so the time
       constant is 14 ns (16 ns at wcs).
     - ``burst`` and ``burst_long`` print the prepared and held voltage at
       every start edge. Our row ``prepare_settled`` holds the prepared
       voltage within 1% of the step at every corner.
   * - R2
     - In DC the hold node floats, and the feedback gates' tunnelling current
       pulls it down, so an operating point reads the wrong gain. It would
       also miss the sharing loss and the injected charge.
     - Serious
     - A ``track`` input holds the switch closed. ``ac``, ``noise`` and
       ``psrr`` first make a real transfer from the other gain, then set
       ``vgain`` to the held voltage with ``track`` high.
     - Those benches print their held voltage, and our row ``track_hold``
       keeps the operating point within 2 mV of it (at most 0.013 mV). Our
       row ``switch_agrees_ac`` holds the final low-gain transimpedance of
       ``switch_afe`` (the front end alone) within 2% of the small-signal one
       at the same held voltage. It misses at slow_cold (5.76%) and slow_hot
       (2.24%) through the low-gain TIA's nonlinearity at the bench's 30 uA,
       not a hold error (0.55% at 3 uA). Three attempts are recorded in the
       failures, and the row stands in ``signoff/pending``.
   * - R3
     - At low gain RF drops about fifteenfold and the pair's capacitance on
       ``tia_out`` makes the loop peak above 1 dB.
     - Serious
     - A load on ``tia_out``, switched by the hold node in main and replica,
       lowers the inverter's gain at low gain.
     - ``ac.peaking_low_db`` (row ``stability_low``) at every corner with the
       pair at its real size.
   * - R4
     - One inverter can't reach the bandwidth with RF = 2.8 kOhm, and a
       self-biased inverter's gm falls to a quarter at slow_cold, which
       doubles Q.
     - Serious
     - RF about 1.8 kOhm with 2.3 V/V after the TIA, lengths near 0.3 um, b1
       at most 330 ps and Q from 0.6 to 0.95, and a current-biased inverter
       if sizing can't hold Q.
     - ``ac`` prints b1 and Q at each gain. The table of b1 and Q at every
       corner is in the design notes.
   * - R5
     - A transmission gate sized for a 1 ns pulse leaks 12 to 19 nA at
       fast_hot with the full supply across it, so the low-gain hold falls
       30 to 55 mV in 1 us of power-down and hundreds of millivolts in 10 us.
     - Serious (``wake_low``), stretch (``droop``)
     - The plan's T-switch was built and worked, but needed a latch at 85 C.
       The hold node is now latched to its rail, which supplies every leakage
       and tunnelling current, with a plain transmission gate. This changes
       the architecture (``vgain`` becomes two-level) and was reviewed again
       (L1 and L2 below).
     - ``wake`` holds each gain through 1 us of power-down with the other
       gain on ``vgain`` (5.5 to 16.4 ns over the corners), and ``droop``
       runs 10 us at fast_hot (0.08 mV).
   * - R6
     - Registering ``start_req`` delays ``start`` by a clock cycle, so the
       switch takes 10.5 ns at slow_cold, and a 40 ns ``ready`` blocks a
       start between 30 and 40 ns.
     - Serious
     - ``start_req`` passes one AND gate whose enable changes on falling
       clock edges, and ``pd`` is a register on the falling edge. Start is
       blocked only in power-down.
     - ``switch`` on ``romtia`` is timed from ``start_req`` (at most 2.54 ns,
       slow_cold), our row ``start_path`` holds the gate's delay to 0.5 ns
       (0.21 ns at slow_cold), and the ``logic`` bench puts ``start_req``
       edges before, at and after the enable changes.
   * - R7
     - Supply ripple cancels only if main and replica agree within 8% at
       100 MHz, and the dummy MIM moves 10% over the cap corners while the
       photodiode does not.
     - Moderate
     - The term is in the budget. The dummy's wiring matches the input's in
       layout. A current-biased inverter would cut the term.
     - ``psrr`` at every corner and over mismatch (at most 0.099 V/V, at
       fast_cold), and a design-notes run with an exact 0.25 pF dummy (at most
       0.032 V/V), which puts the dummy's share at up to 0.07 V/V.
   * - R8
     - ``droop`` and ``wake`` with the logic's 125 MHz clock running would
       take 40 and 8 minutes a corner.
     - Moderate
     - The microsecond benches run on ``romtia_afe`` without the clock and
       with a bounded step.
     - Each bench's CPU time at typical is in the design notes, and CI prints
       its total time.
   * - L1
     - With the hold latched at low gain in power-down, ``hold_b`` keeps the
       gain-drop loads' PMOS headers on, so the loads would draw about 0.4 mA
       through the inverters' NMOS, twenty times the power-down stretch row.
     - Moderate
     - None needed in this cell: the gain-drop headers sit behind the TIA's
       power-down header, which the review's description of the change had
       left out.
     - ``pd`` holds each gain through power-down and reads the supply current
       of both (8.6 and 8.7 uA at fast_hot).
   * - L2
     - The latch is not a vdd/2 comparator. Through the switch, prep must
       pass about 0.8 V to switch to low gain and fall below about 0.2 to
       0.5 V to switch to high gain, and near those levels the latch resolves
       slowly. A ``vgain`` step late before the start edge keeps the old gain
       or switches too slowly.
     - Minor
     - ``vgain`` is a two-level input and must reach its new rail at least
       80 ns before the start edge. The datasheet says so.
     - Runs of ``switch`` at slow_cold with ``vgain`` stepped before the edge
       (design notes): 20 ns gives no switch, 40 ns 3.46 ns, 60 ns 2.96 ns,
       80 ns 2.67 ns, and the benches' 102 ns 2.48 ns.
   * - S1
     - A ``start_req`` held high through power-down is blocked while powered
       down, and rises again at ``start`` when the block lifts. That edge
       makes a full pulse and moves the next burst's gain onto the hold node,
       so the held gain is lost at wake-up.
     - Serious
     - The start gate lifts after power-down only on a low sample of
       ``start_req`` (the rule was sharpened by D1).
     - The ``logic`` bench's cases ``start_held_through_power_down`` and
       ``start_rising_in_power_down``.
   * - S2
     - The rows that the specification requires on the extracted layout
       (transimpedance, bandwidth, noise, supply rejection) are judged on the
       schematic while ``tia_core`` is not drawn, so they can pass while
       layout capacitance would break them.
     - Serious
     - Once drawn, ``tia_core`` gets its layout key so that ``ac``, ``noise``
       and ``psrr`` simulate its extraction and fail without it, and an
       analog configuration of its own.
     - ``tia_core`` is drawn. ``signoff/romtia.toml`` and
       ``signoff/crossed.toml`` give it its layout with parasitics "c", so
       every bench simulates the extraction, and ``signoff/tia_core.toml``
       judges its DRC, LVS and own row.
   * - C1
     - Supply rejection had no margin: 0.0989 V/V at fast_cold against 0.1,
       and 13 of 30 mismatch samples at fast_cold above 0.1 (worst 0.145).
       The dummy MIM follows the cap corner while the photodiode does not,
       the half-scale replica carried unscaled loads, and each self-biased
       TIA carries about half its supply's ripple.
     - Serious
     - Full-scale replica with identical loads, and both TIAs on ``vtia``,
       filtered by 66 Ohm and 90 pF (leaf ``supply_filter``). The gain-drop
       loads get their own headers from vdd so that a gain change doesn't
       step ``vtia``.
     - ``psrr`` at every locked corner (at most 0.023 V/V extracted) and
       crossing (design notes), our row ``psrr_margin`` (0.05 V/V at every
       corner) and our row ``psrr_mismatch_fast_cold``, 30 samples at
       fast_cold, each at most 0.1 V/V (worst 0.030).
   * - C2
     - Low gain missed at sf, 1.08 V, -40 C: 390 Ohm against 300.
     - Serious
     - The filter's drop lowers the TIAs' input level, which gives the feedback
       MOS its overdrive back, and a larger gain-drop load lowers the low gain
       further (283 Ohm).
     - Row ``zt_low`` of ``signoff/crossed.toml`` at every crossing.
   * - C3
     - Main and replica fingers differed in width, so they could not be
       matched in layout.
     - Serious (for C1)
     - Full-scale replica, every device on a 4 um unit finger.
     - LVS of the drawn ``tia_core`` (``signoff/tia_core.toml``), where the
       devices that share a diffusion net with their replica are
       interdigitated and the rest are mirrored pairs about RF and RFR
       (design notes, Layout).
   * - C4
     - The leaf schematics had no wires, so xschem showed no circuit.
     - Moderate
     - Every leaf is redrawn as a circuit with wires, signal left to right
       and supplies at the top and bottom. The monostable's inner nodes are
       renamed ``gate``, ``gate_b`` and ``gate_d``, so that ``hold`` names
       only the hold node of ``tia_core``.
     - The netlist of each redrawn leaf was compared device for device with
       the one it replaced (the monostable's three renamed nodes mapped), and
       LVS matches ``tia_core`` with its layout.
   * - C5
     - Start-up was shown only from an instant supply with every node at 0 V.
     - Moderate
     - None needed in the circuit. The hold latch powers up in either state,
       so the datasheet says that the first start edge defines the gain.
     - ``startup_ramp`` at slow_cold and fast_hot (our rows ``ramp_bias``,
       ``ramp_tia_out``, ``ramp_tia_ref``, ``ramp_first_edge``): after a
       10 us ramp with ``pd`` low the bias and both TIAs agree with a
       settled copy, and the first start edge lands the hold on its rail at
       either gain.
   * - C6
     - Two empty files in ``benches/``.
     - Minor
     - Removed.
     - None needed.
   * - C7
     - With ``vgain`` stepped at the datasheet's 80 ns setup, the switch to
       low gain took 2.67 ns at slow_cold, so the logic's start gate (about
       0.47 ns by the slow Liberty) would take it over 3 ns.
     - Serious
     - Clocked latch feedback (off while the switch is closed), 8/4 um, and a
       6 um hold MIM. ``switch`` now steps ``vgain`` exactly 80 ns before
       the edge.
     - Our rows ``switch_budget_high`` and ``switch_budget_low`` (2.5 ns at
       every corner, worst 2.16 ns) and ``switch_to_high_mismatch`` and
       ``switch_to_low_mismatch`` (10 samples at slow_cold, worst 2.22 ns).
       The crossings are in the design notes (at most 1.9 ns).
   * - B1
     - The filter's drop lowers the TIA level, which is the pair's input, so
       the pair's tail keeps less than the plan's 0.1 V at slow_cold.
     - Minor
     - None needed: the tail is read in the design notes at slow_cold and the
       cold crossings, and the transimpedance and bandwidth rows hold there.
     - ``ac`` at every locked corner and crossing; tail voltages in the design
       notes.
   * - B2
     - Two crossings hold with less than 10% margin: ``zt_high`` at ss with
       bcs passives at 85 C and ``zt_low`` at sf, 1.08 V, -40 C.
     - Minor
     - Both are rows of ``signoff/crossed.toml``.
     - ``signoff run signoff/crossed.toml``.
   * - D1
     - With ``start_req`` low when ``pd_req`` rises, the rule "sampled low
       since ``pd_req`` rose" is met at once. A ``start_req`` that then rises
       during power-down and stays high passes the gate when the block lifts,
       so the monostable gives a full pulse after ``pd`` falls and the gain
       on ``vgain`` replaces the held one.
     - Serious
     - The start enable lifts only on a low sample of ``start_req`` taken at
       a falling clock edge after ``pd`` has fallen.
     - The ``logic`` bench's cases ``start_rising_in_power_down`` and
       ``start_held_through_power_down``, and ``pd_start`` on ``romtia`` at
       typical: ``start_req`` rises 300 ns into 1 us of power-down and stays
       high, and the held low gain is kept (our rows ``pd_start_hold``,
       ``pd_start_blocked``, ``ready_after_wake``).
   * - D4
     - A transistor record as long as the model's 100 bursts takes about
       730 s a corner, 67 CPU-minutes over five corners and twice that with
       the model fault.
     - Serious
     - ``model`` compares CPU time per simulated nanosecond with one short
       transistor burst. The 100-burst transistor record is the make target
       ``model-check``, outside CI.
     - ``model`` prints the CPU ratio (0.012 to 0.015 over the corners). The
       CPU time of each bench is in the design notes, and CI prints its total
       time. ``make model-check`` at typical took 30 min of CPU.
   * - D5
     - With ``pd_req`` and ``start_req`` on the same clock edge both pass
       their gates at once, and ``pd`` cuts the monostable's pulse to a few
       hundred picoseconds, which can leave the hold node between the
       latch's switching levels as the TIA shuts down.
     - Moderate
     - ``pd`` rises on the falling clock edge after ``pd_req``, 4 ns after a
       start launched on the rising edge, whose pulse lasts at most 1 ns.
     - The ``logic`` bench's case ``same_edge_power_down``: one full pulse,
       then ``pd`` at the falling edge.
   * - E1
     - The model took ``vgain`` as the held gain. Driven as the datasheet
       drives the chip (the next gain on ``vgain`` at the current payload's
       start, a start edge per burst) it switched gain about 100 ns early,
       inside the burst: weak, strong and weak bursts decided 190 of 381
       bits at typical. The model bench stepped ``vgain`` at the edge, which
       hid it.
     - Serious
     - The model has the prepare RC, the monostable's pulse and the latched
       hold node in continuous time, and its bench drives ``vgain`` and
       ``start`` as the datasheet does. The fit adds the pulse, the switch
       and the prepare RC, and takes the low gain from the strong burst's
       levels.
     - ``model_bursts`` (12700 bits at every corner) and our rows
       ``model_datasheet_drive`` (381 bits) and ``model_cpu`` (CPU time per
       simulated nanosecond at most 2% of the transistors').
   * - E2
     - After a real transfer with the hold latched, the strong burst's low
       gain grew with its current: 249 Ohm at slow_cold (163 small-signal)
       and 316 to 319 Ohm at sf, 1.08 V, -40 C, over the 300 Ohm limit.
     - Serious
     - The feedback MOS has a sixth 4 um finger (24 um) in main and replica,
       and the latch's feedback pull-up is 12 um so that the switch keeps its
       time.
     - ``strong`` reads the swing from 30 to 300 uA after a latched
       transfer. Our rows ``strong_low_gain`` at every locked corner
       (``signoff/romtia.toml``) and crossing (``signoff/crossed.toml``), and
       ``strong_low_gain_mismatch`` over 10 samples at sf, 1.08 V, -40 C.
   * - E3
     - With the weak burst's 10 uA steady and the hold latched at high gain,
       1 V of 100 MHz on vdd reached the output at 0.084 V/V at slow_cold,
       and one of ten mismatch samples there at 0.1016 V/V. The TIA outputs
       differed by only 0.0074 V/V: the ripple on ``nbias`` moved the pair's
       tail current and so the burst's differential level.
     - Serious
     - The bias runs from ``vtia``, the TIAs' filtered supply, and its
       start-up kick is stronger so that it still starts within 20 ns from
       0 V.
     - ``psrr_lit`` reads the ripple in a transient after a real transfer.
       Our rows ``psrr_lit`` (0.05 V/V at every locked corner and crossing)
       and ``psrr_lit_mismatch`` (30 samples at slow_cold, 0.1 V/V).
   * - E4
     - The latch's high side ran from raw vdd, so at low gain the feedback
       gate followed vdd at 0.994 V/V while its source sat on ``vtia``: 1 V
       of 100 MHz gave 0.62 V/V at the output at 300 uA at slow_cold.
     - Serious
     - The latch's pull-up runs from ``vlatch`` (290 Ohm and 20 pF from vdd,
       no DC load), and the gain-drop headers from ``vgd`` (20 Ohm and
       150 pF), both in ``supply_filter``.
     - ``strong`` reads the ripple in a transient at 300 uA with the hold
       latched. Our row ``strong_ripple`` (0.1 V/V at every locked corner).
   * - E5
     - ``pd`` measured ``romtia_afe`` alone, but ``romtia`` keeps the MAC's
       clock in power-down, and its logic drew 32 uA: 38.9 uA in all at
       fast_hot against the 20 uA stretch row.
     - Moderate
     - A kit clock gate stops the clock of every register but ``pd`` in
       power-down, with the clock tree on the gated clock alone.
     - ``pd`` runs ``romtia`` with the clock running and the other gain on
       ``vgain`` (row ``pd_current``). The logic bench's cases
       ``power_down_right_after_wake``, ``power_down_request_in_latch_window``
       and ``reset_while_gated``, the reset test and the flow cover the
       gated clock.
   * - E6
     - ``burst`` and ``burst_long`` counted bits on a noiseless record at
       the best phase, so any open eye passed.
     - Moderate
     - Each also prints the weak and strong bursts' payload eyes and the rms
       output noise at each gain (``.noise`` to 833 MHz at the bursts' mean
       light).
     - Our rows ``eye_weak`` and ``eye_strong`` at every corner and
       ``eye_weak_long`` and ``eye_strong_long`` at typical: each eye at
       least 14 times the rms output noise of its gain.
   * - E7
     - A 300/30 uA burst at high gain decided 119 of 127 bits at slow_cold.
     - Moderate
     - The datasheet gives each gain's photocurrent range. The automatic
       gain mode that closes the case for bursts of unknown power is a later
       step.
     - ``make gain-range`` (bursts of rising level at each gain), whose
       figures are in the design notes.
   * - F1
     - Running the latch from ``vtia`` would cost the feedback gate all of
       ``vtia``'s 26 to 189 mV drop while its source loses only part, back
       towards 390 Ohm at sf, 1.08 V, -40 C.
     - Serious
     - The latch's rail ``vlatch`` carries no DC current, so it sits at vdd.
     - ``strong`` and ``ac`` at sf, 1.08 V, -40 C in
       ``signoff/crossed.toml`` (rows ``strong_low_gain`` and ``zt_low``).
   * - F2
     - With the clock gated, the planted slip of the start enable lifting at
       the edge where ``pd`` falls vanishes behind the gate, and the fault
       no longer changes behaviour.
     - Serious
     - The gated registers keep their rules. The planted fault is now a
       slip that the gated logic exposes: the gate opened on ``pd_req``.
     - Fault ``logic_gate_on_request``, caught by ``logic_bench`` (case
       ``power_down_request_in_latch_window``).
   * - F4
     - The bandwidth had 662 MHz at slow_cold against the 690 MHz own
       floor, at about 6.5 MHz lost per fF between ``iin`` and ``tia_out``,
       with no room for a body-tied feedback MOS.
     - Serious
     - The E2 repair widens ``MF`` (about 1% of bandwidth) rather than tying
       its body. The floor is not reached: the attempts are in the failures.
     - Our row ``bw_high_margin`` (690 MHz at every locked corner), open in
       ``signoff/pending`` with its best figure.
   * - G1
     - With the clock gated, registers that clear on the registered ``pd``
       would never see it high, so ``ready`` could stay high through
       power-down and rise at once after the next wake-up.
     - Serious, if it applied
     - None needed: the wake count and ``ready`` clear on ``pd_req`` at the
       last gated edge, as the start enable does, and every gated register
       has the asynchronous reset.
     - The ``logic`` bench's cases ``power_down_right_after_wake`` and
       ``power_down_request_in_latch_window``, and the reset test's second
       release.
   * - G2
     - The gain-drop loads draw several times more at the fast corners, so
       ``vgd`` sags more when they turn on, which could slow the switch to
       low gain there or move the low-gain Q.
     - Moderate
     - ``vgd`` is 20 Ohm and 150 pF, so the sag stays small at every corner.
     - ``switch`` and ``switch_afe`` at every corner (rows ``switch_to_low``,
       ``switch_budget_low``, ``switch_to_low_mismatch``) and ``ac``
       (``stability_low``).
   * - G3
     - The wider feedback MOS brings the low gain at the fast-NMOS crossings
       close to zero, where it would change sign, and makes it sensitive to
       small errors of the held voltage.
     - Moderate
     - None in this step. A low gain set by a resistor that ``MF`` switches
       in would remove the difference of two conductances; it is left for
       the next change of the TIA.
     - ``zt_low`` and ``strong_low_gain`` at every crossing in
       ``signoff/crossed.toml`` (11.2 and 42.6 Ohm at fs, 1.08 V, -40 C), and
       a ``burst`` at that crossing on a scratch configuration (254 bits).
   * - G4
     - With every ripple path now through ``vtia``, bcs passives raise the
       filter's corner, so the ripple with light could miss 0.05 V/V at ss
       with bcs passives.
     - Moderate
     - None needed: the run shows it lower there (0.024 V/V at -40 C).
     - ``psrr_lit`` at every crossing in ``signoff/crossed.toml``.
   * - G5
     - The low-gain ripple at 300 uA was judged at the locked corners only,
       while the plan asks for it together with the low gain at sf, 1.08 V,
       -40 C.
     - Moderate
     - ``strong_ripple`` is a row of ``signoff/crossed.toml`` too.
     - ``strong_ripple`` at every crossing (0.052 V/V at most).
   * - G6
     - The power-down figure might leave out the gain-drop loads, which the
       latch keeps on at low gain.
     - Minor
     - None needed: their headers are off in power-down, and ``pd`` reads
       the whole ``romtia`` from its supply.
     - ``pd`` on ``romtia`` with low gain held (row ``pd_current``).
   * - H4
     - The model's defaults were typed in by hand and went stale:
       ``zt_low`` 137.08 Ohm against the typical fit's 88.24.
     - Moderate
     - ``make model-defaults`` writes them from the typical fit.
     - Our row ``model_defaults``, at most 2% at typical.
