Design failures
===============

Each failure met while designing, with its cause and the fix. Figures name the
deck or bench that showed them: block decks are in ``benches/blocks``, and
bench names are those of ``signoff/romtia.toml``. All are schematic
simulations, except where a note on the layout compares the extracted
``tia_core`` with its schematic.

TIA (tia_core)
--------------

Noise too high with a small inverter
   The first cut ran the main inverter at 0.5 mA and gave 220 nA rms of input
   noise for main and replica together (block deck ``tia_core_ac.sp``,
   typical). The inverter's channel noise dominated. Fix: inverters and
   headers doubled, now 186 nA for main and replica.

Loop Q too low at fast_hot after doubling the inverter
   The larger gm pulled the high-gain Q at fast_hot down to 0.48, below the
   0.6 floor (``tia_core_ac.sp``). Fix: a 120 fF MIM on ``tia_out`` (60 fF on ``tia_ref``) lifts it
   to 0.60.

Low-gain transimpedance at slow_cold
   With a 10 um feedback NMOS the TIA alone gave 145 Ohm at slow_cold against
   130 Ohm (``tia_core_ac.sp``). Its source sits near 0.48 V with the bulk at vss, so body effect
   eats the little overdrive left. Fix: 20 um and a stronger gain-drop load,
   now 92 Ohm.

RF too small at fast_hot
   With RF at 1.8 kOhm the TIA alone came to about 1.44 kOhm at fast_hot
   (``tia_core_ac.sp``),
   because rppd is 10% low there. Fix: RF 2.0 kOhm.

Gain-drop load as a pass NMOS
   A pass NMOS gated by the hold node has its source at about 0.5 V and almost
   no overdrive at slow_cold. Fix: a shorted inverter with a PMOS header on
   ``hold_b`` and an NMOS footer on ``hold``.

Hold switch settling and sharing loss
   A 3/10 um transmission gate left 2.4% of the step after a 0.5 ns pulse at
   typical (``tia_core_tran.sp``). Fix: 8/20 um. The larger gates then pushed the sharing loss to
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
   moved 220 mV. ``droop`` read 1168 mV over 10 us at fast_hot.

   First fix: a T-switch whose middle node a keeper drives to the held rail,
   an NMOS footer and clamps that park the channels at vdd in power-down, a
   capacitor that gives the feedback gates' charge back, and finally a weak
   latch on the hold node, because the keeper alone pulled the hold to the
   rail at 85 C and moved the gain by 17%. It held the gain through power-down
   (block deck ``tia_core_wake.sp``), but the whole front end then switched
   to low gain in 3.68 ns at slow_cold (``switch``): the weak latch
   (1u/0.25u) took 3 ns to pull the 1.7% sharing loss back to the rail.

   Second fix: once the hold node is latched, the latch supplies the switch's
   leakage, the tunnelling current and the charge that power-down moves, so
   the T-switch, the footer and the charge return were dropped. The cell is
   the first one plus a latch: the ``hold_b`` inverter (4/2 um) senses the hold
   node and a 2/1 um inverter feeds back. ``wake_low`` is 5.5 to 16.4 ns over
   the corners, ``switch_to_low`` 2.48 ns at slow_cold, and ``droop`` 0.08 mV
   at fast_hot.

Footer against supply rejection
   An NMOS footer in place of the PMOS header raised the difference ripple at
   fast_cold from 0.025 to 0.031 V/V at the TIA output (``tia_core_ac.sp``), which the
   front end can't afford at 0.099 V/V against 0.1. The header stays.

Supply rejection without margin (``psrr``)
   As first landed, ``psrr`` read 0.099 V/V at fast_cold against 0.1 V/V, and
   13 of 30 mismatch samples at fast_cold were above 0.1 (worst 0.145). A
   full-scale replica alone brought fast_cold to 0.092 V/V: the photodiode
   dummy still follows the cap corner while the photodiode does not, and each
   self-biased inverter still carries its supply's ripple onto its input.
   Fix: both TIAs run from ``vtia``, a node filtered by 66 Ohm and 90 pF
   (leaf ``supply_filter``). 0.023 V/V at fast_cold, 0.030 V/V worst of 30
   samples there.

Low-gain shelf from the shared filter (``stability_low``)
   With the filter, ``ac`` read 1.1 to 2.5 dB of low-gain "peaking" at
   tia_out. It was no resonance but a shelf: below the filter's corner the
   main TIA's signal current moves ``vtia``, which moves ``tia_out`` and
   ``tia_ref`` alike. The differential output was flat. Fix: the peaking is
   read on ``tia_out - tia_ref``, what the pair sees, and ``ac`` still prints
   the single-ended shelf (``shelf_low_db``).

Gain change stepping the filtered supply (``switch``)
   With the gain-drop loads on the filtered supply, their current (on at low
   gain only) stepped ``vtia`` at every gain change, and the switch to low
   gain settled with the filter's 6 ns: 4.5 ns at slow_cold and 9.9 ns at sf
   1.08 V -40 C (scratch copy of ``switch`` with ``vgain`` stepped 80 ns
   before the edge). Fix: the gain-drop loads have their own power-down
   headers straight from vdd (``MPHG``, ``MPHGR``).

Switch to low gain after the 80 ns setup time (``switch_budget_low``)
   With ``vgain`` stepped 80 ns before the start edge, the switch to low gain
   took 2.67 ns at slow_cold, which leaves nothing for the logic's start gate
   within 3 ns. The prepared voltage is still 0.7% short at 80 ns, the
   sharing loss takes another 1.8%, and the weak latch (2/1 um) pulled the
   rest with a time constant near 0.8 ns, while the feedback MOS at
   slow_cold turns a few millivolts on its gate into percent of gain. A
   stronger latch (4/2 um) alone gave 1.78 ns, but see the next note. Fix:
   clocked latch feedback, 8/4 um, and a 6 um hold MIM (2.16 ns at slow_cold
   on the extracted layout, 2.22 ns worst of 10 mismatch samples).

Stronger latch against track mode (``track_hold``)
   The 4/2 um latch made the operating point of ``track`` bistable: at the
   fast corners the latch's NMOS could hold the hold node low against
   ``vgain``'s 700 Ohm, and ``ac`` found that state at fast_cold (hold offset
   877 mV, low gain 5066 Ohm). In a transient the 20 pF on prep overrides the
   latch, but not in DC. Fix: the feedback inverter has series enables on
   ``pulse`` and ``pulse_b``, so it is off whenever the switch is closed and
   never fights it.

Low gain at a crossing (``zt_low`` at sf_low_cold)
   At sf, 1.08 V, -40 C the first landed TIA gave 390 Ohm against 300 Ohm:
   the slow NMOS feedback device had less overdrive while the fast PMOS raised
   the input level. The filter's drop lowers the input level, which gives the
   feedback MOS back its overdrive: 291 Ohm there (schematic, with the
   gain-drop headers from vdd), and 283 Ohm with the gain-drop load one
   finger larger (extracted ``tia_core``). A sixth finger on the feedback MOS brought it
   to 220 Ohm but slowed the switch to low gain to 2.56 ns at fs 1.32 V -40 C,
   where the low gain becomes 25 Ohm, so it was not kept. The case is a row of
   ``signoff/crossed.toml``.

Output common mode at slow_hot
   The crossing runs of ``diffpair_chain.sp`` and the front end showed the
   followers' output at 0.21 V at slow_hot and 0.20 V at ss with bcs passives
   at 85 C, below the datasheet's 0.25 V. Fix: followers 32 um in place of
   16 um (0.26 V at ss with bcs passives at 85 C).

Low gain at the strong burst's current (our row ``strong_low_gain``)
   The low gain is the difference of the inverter's gm and the feedback
   MOS's conductance, over the loop. At 300 uA the photocurrent raises
   ``MF``'s drain-source voltage and halves its conductance (3.56 to
   1.71 mS at slow_cold), so the strong burst's 30 to 300 uA swing read
   249 Ohm at slow_cold (``strong``) and 319 Ohm at sf, 1.08 V, -40 C (a DC
   sweep on the extracted core), over the 300 Ohm limit, where the
   small-signal row read 163 and 283 Ohm. Fix: ``MF`` and ``MFR`` with a
   sixth 4 um finger (24 um), 177 Ohm at slow_cold and 256 Ohm at the
   crossing. The latch's feedback pull-up went from 8 to 12 um to win back
   the switch time that the wider gates cost on the hold node.

Wider gain-drop NMOS
   A 24 um gain-drop NMOS, tried with the wider ``MF``, drew its surplus
   current through ``vtia`` and stepped it at each gain change: the switch
   to low gain took 5.53 ns at slow_cold (extracted). It stays at 16 um.

Low-gain ripple through the latch (our row ``strong_ripple``)
   The latch's high side ran from raw vdd, so at low gain the gate of ``MF``
   followed vdd at 0.994 V/V while its source sat on ``vtia``: 0.62 V/V at
   the output at 300 uA at slow_cold (``strong``). ``vtia`` itself is no
   rail for the latch, because it sits 26 to 189 mV below vdd and the gate
   would lose all of that drop while the source loses only part. First fix:
   the latch's pull-up on ``vlatch``, an RC from vdd with no DC load and the
   corner of ``vtia`` (290 Ohm and 20 pF in ``supply_filter``, as a 5 pF
   rail drooped enough after a transfer to add 0.17 ns to the switch). That
   left 0.196 V/V at slow_cold and 0.114 V/V at slow_hot, entering through
   the gain-drop load's header on raw vdd. Three ways with that header were
   tried at slow_cold on scratch copies: an NMOS-heavy load (0.106 V/V, but
   8.1 ns to low gain), the header on ``vtia`` (0.080 V/V, 10.4 ns, because
   the load's current steps ``vtia``), and on ``vtia`` with a 44 Ohm filter
   (0.13 V/V, 3.6 ns). The load draws only 0.18 mA, so a rail of its own
   with a small resistor barely moves when it turns on. The gain-drop
   headers run from ``vgd`` in ``supply_filter``. 50 Ohm and 50 pF gave
   0.050 V/V at slow_cold and 2.27 ns to low gain, but one of 10 mismatch
   samples there took 2.58 ns against our 2.5 ns (``switch_to_low_mismatch``),
   and 200 Ohm with 12 pF gave the same ripple but 3.07 ns, as the load
   weakens while the rail droops. A larger capacitor alone made it slower
   (2.96 ns with 50 Ohm and 100 pF on that sample). Fix: 20 Ohm and 150 pF
   (0.045 V/V at slow_cold, at most 2.32 ns over the 10 samples).

High-gain bandwidth margin (our row ``bw_high_margin``)
   The bandwidth is 655 MHz at slow_cold against our own floor of 690 MHz.
   Attempts on the schematic at slow_cold: a 33 Ohm supply filter with a
   50% wider header gave 3.1% more, with the dark ripple at fast_cold up to
   0.042 V/V and the low gain at sf, 1.08 V, -40 C at 337 Ohm (44 Ohm); the
   inverter 24% wider or 18% narrower lost 2.1% and 0.6%; a cascode on the
   inverter's NMOS, whose gate-drain overlap is 40% of the capacitance
   between ``iin`` and ``tia_out``, lost 7% and peaked 1.03 dB; ``MN1`` at
   0.25 um gave 674 MHz. On the extracted core the pair at 30 um in place
   of 40 um gave 685 MHz but cost 10.6% of the high gain, which the
   crossing ss with bcs passives at 85 C cannot spare (3284 Ohm), and
   0.4 um long gave 660 MHz. The row stays open, with its best figure.

Pulse generator (monostable)
----------------------------

Start-to-pulse delay
   The first gate took 353 ps from ``start`` to ``pulse`` at slow_cold against
   300 ps (``monostable_pulse.sp``), with the static input on top of a narrow NMOS stack. Fix: ``start``
   on top with the lower nodes already discharged, wider stack and drivers
   (245 ps).

Pulse width spread
   The width ran from 0.64 ns (fast_hot) to 1.35 ns (slow_cold) against 0.5
   to 1.0 ns (``monostable_pulse.sp``). The slow RC edge crossed the threshold inverter with almost no
   overdrive at slow_cold. Fix: a PMOS-heavy threshold inverter whose trip
   point follows vdd less the PMOS threshold, and no buffer in front of the
   RC (0.53 to 0.97 ns).

Late end of the pulse
   With the ``track`` PMOS next to ``gate_b``, the node between the two PMOS
   was left discharged and delayed the end of the pulse. Fix: ``track`` PMOS
   moved to the vdd side.

Pair, followers and bias
------------------------

Pair input capacitance
   At 0.8 mA a side with a 0.5 V input, the pair needed 160 to 320 um of
   width (0.4 to 0.8 pF on the TIA output, ``diffpair_chain.sp``). Fix: 0.11 mA a side and 40 um,
   which still gives 2.9 V/V and 2.5 GHz at slow_cold. The input is still
   101 to 125 fF against the 60 fF first assumed, which the TIA absorbs.

Follower output common mode
   The outputs sat at 0.24 V at typical (``diffpair_chain.sp``) because the followers' gate-source
   voltage was 0.75 V. Fix: wider followers at less current (0.30 V).

Follower leakage in power-down
   The followers drew 11.6 uA at fast_hot in power-down
   (``diffpair_chain.sp``): the PMOS mirror
   leaked and the sinks multiplied it. Fix: a pull-up that parks the mirror
   line at vdd.

Bias start-up
   The bias took 29 ns to come within 5% (block deck, typical): a 1 uA kick, a
   weak pull-down and 96 fF of decoupling. Fix: stronger kick path and 54 fF
   MIMs (11.6 ns at typical and 15.0 ns at slow_cold in ``startup``).

Supply ripple with light through the bias (``psrr_lit``)
   With the weak burst's 10 uA on and the hold latched at high gain, 100 MHz
   ripple reached the output at 0.084 V/V at slow_cold (0.046 V/V at
   typical), while the TIA outputs differed by only 0.0074 V/V. ``nbias``
   carried 0.092 V/V of the ripple from the bias's own supply, so the pair's
   tail current, its gain and with it the burst's differential level (about
   45 mV) moved with vdd. With ``nbias`` made quiet for the pair alone the
   output read 0.036 V/V (scratch copies of the deck at slow_cold). Ten times
   the decoupling on ``pbias`` or four times on ``nbias`` gave only 0.064 and
   0.067 V/V. Fix: the bias runs from ``vtia``, which carries a quarter of the
   ripple at 100 MHz: 0.046 V/V at slow_cold and 0.020 V/V at typical. The
   rest comes from the pair's tail, which has 74 mV at slow_cold, and from the
   TIA outputs.

Bias start-up from the filtered supply (``startup``)
   On ``vtia`` the bias came within 5% 19.8 ns after ``pd`` fell at
   slow_cold, against 20 ns, because every node starts at 0 V and the weak
   start-up kick (0.5/3 um) could not start the loop before ``vtia`` had
   nearly charged. Fix: the kick's pull-up is 0.5/1 um, still well under the
   sink that lets it go (15.4 ns at slow_cold).

Layout (tia_core)
-----------------

Bandwidth lost to wiring
   The first drawing lost 12% of the TIA's own bandwidth at slow_cold against
   its schematic (ac bench on ``tia_core`` alone), 9% of it from 11.6 fF of
   coupling between ``iin`` and ``tia_out``. Fix: drain metal only under its
   own band, source bands beside the gate bars, contacts over part of the
   finger width, and the ``tia_out`` and ``iin`` tracks apart. 5.8% at
   slow_cold now.

Interdigitated inverter NMOS
   Interleaving ``MN1`` with ``MN1R`` in one row (separate gate lines)
   matched in LVS but lost 7.4% of the TIA's bandwidth at slow_cold, from
   6.1 fF between ``iin`` and ``tia_out`` and coupling between main and
   replica. The two stay mirrored pairs about RF and RFR. Only the devices that
   share a diffusion net with their replica (headers, ``MNG``) are
   interdigitated.

Photodiode dummy's wiring
   The first drawing had 11 fF more wiring on ``inr`` than on ``iin``, so the
   replica's input was heavier than the main's by about 2%. Fix: ``iin`` gets
   a lead of the same length and width as the run to the dummy MIM (24.4 fF
   against 25.6 fF now).

Benches and measurement
-----------------------

Slicer framing
   The first slicer took its phase from the widest eye of the 1010 preamble
   alone, which can't tell two phases a bit apart. A chain delay above one bit
   then framed the payload two bits late and half the bits came out wrong
   (test ``test_slicer_reads_every_bit`` at 1.1 ns). Fix: the phase must also
   frame the first eight payload bits, as the MAC frames on its delimiter.

Low-gain transimpedance against the small-signal one (our row ``switch_agrees_ac``)
   At slow_cold the switch bench's final low-gain transimpedance reads 2.25%
   above ``ac`` at the same held voltage, against 2%, as first landed. The
   held voltage is right (the latch holds the rail). A DC sweep at slow_cold
   gave 218.4 Ohm small-signal, 220.0 Ohm at 10 uA and 223.3 Ohm at 30 uA,
   the light the bench uses, so the low-gain TIA's own nonlinearity makes the
   difference. With the filtered supply the low gain is lower and steeper in
   the feedback MOS's overdrive, and the row reads 5.76% at slow_cold and 2.24% at slow_hot; with
   3 uA in place of 30 uA the same comparison gives 0.55%, so the difference
   grows with the current, as a second-order term does. This is the first of
   three attempts.

   Two sizings of the feedback MOS were then run on the schematic at
   slow_cold (``signoff sim ... --corner slow_cold --samples 0 --schematic``
   of the switch bench on a copy, with the same check that ``switch_afe``
   makes now, against 5.76% for the design as it stands on its schematic). A wider ``MF`` (28 um in place of 20 um, main and
   replica) lowers the low gain to 60 Ohm and raises the difference to 16.3%.
   A shorter one (0.2 um in place of 0.3 um) gives 4.70%, but its threshold
   rises on the kit's short-channel roll-up and the low gain reaches 280 Ohm
   of the 300 Ohm limit. The difference stays near 9 Ohm in all three, so it
   does not come from the feedback MOS's overdrive, and neither sizing is
   kept. The row stands in ``signoff/pending`` with its best figure, 5.76%
   at slow_cold, as out of reach in this design.

   The six-finger ``MF`` of the strong-burst repair lowers the small-signal
   low gain further and makes it relatively more nonlinear: the row now
   reads 10.1% at slow_cold. It stays open with the three attempts above and
   their best figure.

Two DC states of the hold latch in a block deck
   At slow_cold the TIA small-signal block deck found the operating point with
   the latches high and prep dragged to 0.36 V through its 700 Ohm stand-in,
   so it measured high gain with the hold at 0.57 V. A transient flips the
   latch through the 20 pF on prep, but a DC solve can land on either state.
   Fix: that deck drives prep stiffly.

Larger of two values in a deck
   ``pd`` first printed the larger of its two supply currents with
   ``let m = a > b ? a : b``, and ``ac`` its hold offset the same way.
   ngspice's ``let`` doesn't parse that as a choice, and returned 8.59 uA
   where the larger value was 8.73 uA (a three-line deck with 3 and 7 gives 3).
   Fix: the decks pick no worst. Each prints one value per copy under the
   figure's name, and the row holds every value printed.

Floating hold nodes in the switch bench's check
   At slow_cold the small-signal check in ``switch`` needed ngspice's
   transient fallback for its operating point, because the four transient
   copies' hold nodes float in DC, where ``.ic`` does not hold them. Fix: their
   switches are closed by ``track`` for that phase too.

Separate lit and dark copies under mismatch
   ``switch`` took the transimpedance as a lit copy minus a dark copy. Over
   mismatch each copy draws its own devices, so their dark outputs differ by
   millivolts, which is hundreds of ohms at 10 or 30 uA: 10 samples at
   slow_cold gave a final low gain from -46 to 761 Ohm. Fix: each direction is
   one copy, run lit and then dark again after ``alterparam`` and ``reset``.

Planted circuit fault hidden by the layout
   The planted fault shortened RF in the schematic of ``tia_core``. Once
   ``tia_core`` is simulated from its extracted layout, a schematic slip there
   changes nothing that the benches see. Fix: the planted circuit fault is a
   decade slip in one of the pair's load resistors, a cell that stays
   schematic.

Latched operating point lost to gmin stepping
   The first ``psrr_lit`` read its ripple from an ac analysis at an operating
   point steered to the latched high gain by ``.nodeset``. ngspice needed
   gmin stepping there, which lets go of the nodeset, and 6 of 30 mismatch
   samples at slow_cold landed at low gain (hold at vdd). The same happened
   to a noise run on ``romtia`` in the burst bench, whose nodesets on ``pd``
   and the hold node were lost. Fix: ``psrr_lit`` and ``strong`` read the
   ripple in a transient after a real transfer, from whole periods of 20 mV
   at 100 MHz on vdd (0.0463 V/V at slow_cold, against 0.0461 V/V from the
   ac analysis where the nodeset held), and the burst bench takes its noise
   from a still copy of the front end whose switch is closed by ``track``. A
   tie of the hold node to its rail through 1 H, open in the transient, also
   held the operating point of ``strong``, but it reached into the cell from
   the bench and was replaced by the transient.

Model
-----

Settling fitted as one exponential
   The first fit took each time constant from a straight line through ln of
   the remaining error while it fell from 50% to 2% of the step. The wake-up
   record at typical overshoots by 24% about 7 ns after ``pd`` falls, so fewer
   than five samples lay in that range and the ``model`` bench stopped. Fix: a
   settling becomes the one time constant that enters the 5% band at the same
   time as the record, which also keeps the settling rows' times in the model.

Relative paths in the model check
   ``make model-check`` first wrote its transistor deck with the run folder's
   paths as given, relative to the project, and ngspice, started in the
   folder, could not find the header. Fix: the folder is resolved first.

Planted model fault that stopped the fit
   The first model fault draws the bias loop's resistor a decade long, which
   starves the pair and the followers. At typical the model then decides 8245
   of 12700 bits, but at slow_cold, fast_cold and fast_hot the starved front
   end oscillates (periods of about 16 ns and 80 ns), its switch record never
   settles, and the bench stopped with an error, so ``signoff run`` counted
   the fault as not caught. Fix: a settling record that does not come to rest
   is named in the bench's output, and the bench counts no bit as right,
   because no model can be fitted to it. Three milder slips were tried first
   at slow_cold (the followers' sink reference with m=16, the pair's tail with
   m=1, the bias loop's MN2 with m=2). Each left all 12700 bits right, because
   the model is linear and the slicer takes its threshold from the preamble,
   so the model's bits fall only when the gain switch or the bandwidth slows
   a great deal.

Gain switched inside the burst
   The model took ``vgain`` as the held gain, and its bench stepped ``vgain``
   at each start edge, which hid it. Driven as the datasheet drives the chip
   (the next gain on ``vgain`` at the current payload's start), weak, strong
   and weak bursts decided 190 of 381 bits at typical. Fix: the prepare RC,
   the monostable's pulse and the latched hold node in the model, and the
   datasheet's drive in the bench (381 of 381 at every corner).

Strong-burst eye 9% small
   The model took its low gain from the small-signal record, but the
   low-gain TIA is not linear at 300 uA: the 30 to 300 uA chord was
   242.5 Ohm at slow_cold against 162.7 Ohm small-signal. Fix: the model's
   low gain is the chord of a real transfer with the hold latched.

Long PWL in the model's run
   ngspice looks a PWL up from its first point at every step, and with the
   100 bursts' 25,000 points that took most of the model's CPU time (85.8 s
   against 16.2 s at typical). Fix: the photocurrent comes from a file
   (``filesource``).

Latch start state in the model
   ``.ic`` on the model's inner node is ignored by ngspice, and the operating
   point put the hold node at vdd. Fix: in the operating point and at the
   first point of a transient the hold sits at the parameter ``hold_start``.

Starved front end holding the model bench
   With the bias resistor a decade long (the planted fault
   ``bias_resistor_decade``) the front end at slow_cold oscillates, and its
   switch deck in the model bench held ngspice at tiny steps for more than
   26 CPU-minutes, until ``signoff`` stopped the bench at its 30-minute
   time-out. ``model_bursts`` then gave no value at that corner and the fault
   counted as not caught in the CI run. Fix: the bench stops a deck after
   900 s and counts no bit as right, as for a record that does not settle.
   A healthy deck takes about a minute.

Stale defaults of the model (our row ``model_defaults``)
   The model's defaults were typed in from a typical fit and not written
   again after later changes to ``tia_core`` and ``supply_filter``. The
   ``model`` bench at typical (``signoff sim signoff/romtia.toml model
   --corner typical``, ``tia_core`` extracted and the other leaves as
   schematics) fitted the strong burst's low
   gain as 88.24 Ohm against the default 137.08 Ohm (55.4% off), and the
   defaults of the wake-up time constant and the high gain were 11.5% and
   3.1% above their fits. Every model row
   takes the fit of its own corner, so none saw it, while the logic bench and
   any user's deck run the defaults. Fix: ``make model-defaults`` writes the
   fitted defaults from the model bench at typical
   (``romtia_measure/model_defaults.py``), and our row ``model_defaults``
   holds each within 2% of the fit. A rerun of the same bench, and the CI
   run of this release, then read 0.0043%.

Chord edge finder
   The fit's edge finder missed an edge when a sample lay exactly at the mid
   level (caught by the test of the whole fit). Fix: one side of the
   crossing test is inclusive.

Top level (romtia)
------------------

Clock through x in the logic bench
   The logic bench first bridged its analog signals to logic with two
   thresholds. A falling clock then passed through x on its way from 1 to 0,
   which Verilog takes as two falling edges, so the falling-edge registers of
   ``wake_seq`` stepped twice a cycle. Fix: the input bridge has one
   threshold at half the supply.

Small-signal check through the logic
   On ``romtia`` the switch bench's small-signal check of the final low gain
   took its operating point from the logic, in which nothing holds ``pd``
   low: at fast_cold it read 2.2 Ohm, and ``switch_agrees_ac`` 3376%. A
   ``.nodeset`` on ``pd`` fought the reset in the transient's operating point.
   Fix: the check moved to ``switch_afe``, the switch bench of the front end
   alone, where ``pd`` is a pin held low, and the nodeset is gone.

Photocurrent into a powered-down TIA
   With the logic in reset at the operating point, the TIA is powered down,
   and the switch bench's 10 uA and 30 uA then had no path but the TIA's
   leakage. The transient's operating point failed in 4 of 10 mismatch
   samples at slow_cold ("timestep too small" at the photodiode node), and
   in 6 of 10 once the nodeset was gone. Fix: the light comes on at 20 ns,
   after the logic has released power-down.

CPU time of the switch mismatch runs
   Timed from ``start_req``, one run of ``switch`` with its two copies of
   ``romtia`` takes about 5 min of CPU at slow_cold, against under a minute
   on the front end alone, so the ten mismatch samples of our rows
   ``switch_to_high_mismatch`` and ``switch_to_low_mismatch`` took about
   70 min of CPU, and a whole ``signoff run`` 36 min on 8 cores. Fix: those
   rows judge the front end's share of the switch, timed from its ``start``
   pin, so they run on ``switch_afe``. The rows of the specification stay on
   ``romtia``.

Power-down current of the placed cell (``pd_current``)
   ``pd`` measured ``romtia_afe`` alone. On ``romtia`` with the MAC's clock
   running it read 38.9 uA at fast_hot against 20 uA, 32 uA of it in the
   logic, whose every register was clocked through three tree buffers and six
   clock inverters. Fix: a kit clock gate (``sg13g2_lgcp_1``) stops the clock
   of every register but ``pd`` in power-down (12.07 uA).

Stock clock tree ahead of the gate
   With the stock settings the first gated flow put eight buffers on the
   free-running ``clk`` (root and leaf buffers for the gate and the ``pd``
   register, and delay buffers to balance the gate's latency). Seen in the
   routed netlist, not simulated. Fix: the tree is built on the gated clock
   alone (``CTS_ARGS`` with ``-clk_nets awake_clk``).

Planted logic fault hidden by the gate
   The planted slip of the start enable lifting at the edge where ``pd``
   falls gave 0 failures in ``logic_bench`` on the gated logic, because the
   gated registers never see that edge. Fix: the fault is a slip that the
   gated logic exposes, the gate opened on ``pd_req`` in place of ``pd``,
   caught by the latch-window case.
