==========================
tundra-sar design review
==========================

1. Scope
========

The plan of the converter was reviewed before design work by reviewers who
had only the requirements and the plan. They worked concrete cases through it
and reported faults they could show. A second reading of the plan and the
specification added cases S1 to S4. Each finding below is kept with its
failing case, its severity, the fix taken and the run or test that covers it.
A covering run named as "pending" is listed in ``signoff/pending`` and has not
been built yet.

2. Findings of the first review
===============================

The following table holds the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - A plain transmission gate of regular devices is off near
       vin = 0.82 V at ss, 1.62 V, -40 C, so a plate left at VREFP keeps
       about 9 LSB of error after tracking.
     - serious
     - The NMOS half of every input gate is driven by one bootstrap per
       side (Vgs = vdd). The gates of one side are budgeted at 2 kOhm or
       less over 0 V to 1.2 V at slow.
     - ``switch_ron`` (row gate_ron) at every corner, ``adc_dc`` codes 80 and
       175 at slow
   * - R2
     - An nfet_01v8 input pair gives about 14 nA per um at ss and -40 C,
       too little to integrate 0.8 V in time.
     - serious
     - The pair is nfet_01v8_lvt near L = 1 um. Kickback is simulated.
     - ``cmp_decision`` at slow, ``cmp_kickback`` at every corner
   * - R3
     - A linear trim law leaves a 7.3 mV part at 4.3 mV at slow.
     - serious
     - The trim unit is 8 % to 10 % of the node capacitance, and every
       code's shift is printed.
     - ``cmp_trim`` at every corner, ``cmp_search``
   * - R4
     - A switch tail puts the pair in moderate inversion, so the trim
       drifts by -37 % and +66 % over temperature.
     - serious
     - A narrow clocked tail was to keep the pair in weak inversion. That was
       not what was built: weak inversion at L = 1 um does not integrate in
       time at slow, so the pair runs in moderate inversion (I/gm 48 mV to
       87 mV) and the trim's drift is judged by injected offsets.
     - ``cmp_bias`` at every corner, ``cmp_search`` with 10 seeds,
       ``offset_injection`` at every corner
   * - R5
     - A 10 um top switch leaks 0.3 nA to 1 nA at fast and droops a
       full-scale residue by 10 mV to 30 mV.
     - serious
     - The top switch is long-channel, with leakage held by the droop it
       causes (see S1).
     - ``top_leak`` at fast, ``adc_dc`` codes 10 and 245 at fast
   * - R6
     - Twelve converter runs of about 6 CPU-minutes exceed the CI aim.
     - serious
     - Every converter deck gives TMAX, and the converter run is timed.
     - CPU time of ``adc_dc`` at tt and slow, and the wall time of the CI
       run, in the README
   * - R7
     - The VREFP PMOS and the VCM NMOS keep only 0.1 V to 0.16 V of
       overdrive at slow, so the MSB settles in about 8 ns.
     - serious
     - Low-Vt devices for these switches.
     - ``switch_ron`` (row reference_ron), ``adc_dc`` at slow
   * - R8
     - done was defined twice. Built as "high when code changes", a held
       input gives no done after the first conversion.
     - moderate
     - done is a one-clock pulse after edge 10 of every conversion.
     - ``adc_dc`` requires eight done pulses of one clock. The logic
       testbench is pending.
   * - R9
     - With vrefp present before vdd, every VREFP switch forward-biases
       into its n-well and about 10 mA flows.
     - moderate
     - The datasheet states the power-up order.
     - power-up bench, pending
   * - R10
     - The trim on the macro takes 160 conversions, not 160 decisions.
     - moderate
     - The procedure reads code[7] with both inputs at VCM over 160
       conversions.
     - macro-level search run, pending
   * - R11
     - An idle converter that keeps tracking holds the boosted gates on,
       and they droop at 125 C.
     - moderate
     - While idle every plate is parked at VCM with the input gates off.
       The logic encodes idle as track low with every up and dn bit high,
       and the DAC holds its top plate at VCM while up7 and dn7 are both
       high.
     - ``adc_dc`` converts after three idle cycles, with the top plate
       parked at VCM by the DAC while idle

3. Findings of the second reading
=================================

The following table holds the cases found in the second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - The top switch is in series with the sampling path. At slow
       1 kOhm + 2 kOhm + 8 kOhm with 0.8 pF gives 8.8 ns, so the 36 ns window
       holds only 4 time constants and a 2.4 V step errs by 4 LSB. A leakage
       budget of 30 pA is 1000 times tighter than the 1 mV droop needs.
     - serious
     - The top switch is budgeted at 3 kOhm or less at slow and its leakage
       by the droop over 19 ns (1 mV, about 30 nA).
     - ``switch_ron`` (row top_ron), ``top_leak``, ``adc_dc`` steps of
       35 codes between conversions
   * - S2
     - Bottom-plate sampling inverts the input, and the trim sign was not
       defined at the pins. A tester could pick the wrong sign and leave a
       3 mV part near 28 mV.
     - serious
     - trim[4] is defined by its effect: 0 raises the trip point, 1 lowers
       it, so a majority of ones in code[7] at zero input is opposed by
       trim[4] = 0. The comparator's inp is top_n, so code[7] at zero input
       is the comparator's decision.
     - ``cmp_trim`` checks the polarity of every code. The production
       search on the model and the converter run at trim +15 and -15 are
       pending.
   * - S3
     - A first trim step of 3.8 mV leaves a 7.1 mV part at 3.3 mV at 27 C
       and 4.1 mV at -40 C.
     - serious
     - The first step is held at 3.4 mV or less and the slow span at
       25.5 mV or more.
     - ``cmp_trim`` prints each step; ``offset_injection`` trims offsets
       injected just below the first three steps and at 8 mV, both signs, at
       every corner.
   * - S4
     - A ripple wave that starts with the first conversion never puts an
       edge near the sampling instant or the last strobe.
     - serious
     - The ripple phase is set in every conversion so that its edges fall at
       39.5 ns and 191 ns, with both polarities.
     - ``adc_ripple`` (row ripple) at every corner

4. Findings of the review of the first cut
==========================================

The first cut was reviewed on the schematic by reading its netlists and
logic and by simulating it: the fast-corner converter with its top plates,
comparator outputs and DAC lines saved, sixteen DC inputs, the logic's
sequences, five crossed corners on the short benches and a profile of a
converter run. The revised plan was then read once more (P1 to P5). The
following table holds the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R12
     - A 0.5 ns maximum step skips the latch's regeneration. At fast 8 of
       64 decisions were wrong with residues up to 21.8 mV, and the first
       code at tt moved with the step.
     - serious
     - Breakpoints every fine_step for 2.5 ns after every falling clock
       edge, with tmax elsewhere (design notes, note 4.5).
     - ``adc_dc`` and ``adc_ripple`` (rows unresolved_strobes and
       wrong_decisions) at every corner; ``make accuracy``
   * - R13
     - A converter run cost 16 CPU-minutes and 2.2 GB. The transient ran
       twice, width expressions took 70 s of set-up and the logic was 1854
       of 3044 transistors.
     - serious
     - ``quit`` ends every control block, the bottom switch has numeric
       widths in one subcircuit a weight, and the logic decodes its bit
       select from the SAR register.
     - CPU time of ``adc_dc`` and of the CI run in the README; ``ci_time``
       in ``signoff/pending`` while over budget
   * - R14
     - The integration nodes rose to 2.375 V at every strobe at fast, and the
       bootstrap's switch_gate dipped to -0.26 V at the start of tracking.
     - serious
     - The bootstrap holds its capacitor's bottom plate until the gate line
       has turned Xfollow on (design notes, note 2.7), and its gate-line
       cascode is clamped to the line (note 2.5); the weighted bits' inverters
       have low-Vt NMOS (note 2.9). The comparator fix is in its own notes.
     - ``stress`` (rows stress_voltage and stress_junction) at every corner,
       and at the crossings by ``make crossings``; both met since commit
       7039e05
   * - R15
     - The up and dn lines were combinations of registers that change at
       one edge, so dn7 pulsed at the capture edge, and the top plates were
       parked by decoding up7 AND dn7.
     - serious
     - Every DAC line is a flip-flop output, and a registered park output
       holds the top plates.
     - ``adc_dc`` and ``adc_ripple`` (row dac_glitches) at every corner
   * - R16
     - cmp_kickback held every trim bit at 0, and at code +15 the kick
       peaked at 7.2 mV at ff, 1.98 V, -40 C.
     - serious
     - The bench runs at codes -15, 0 and +15.
     - ``cmp_kickback`` at every corner, ``cmp_kickback_cold`` at fast and
       -40 C, and ``cmp_kickback_low_supply_hot`` at ss and ff with 1.62 V
       and 125 C, where low-Vt cancel devices inverted (design notes, note
       1.18); ``make crossings``
   * - R17
     - The trim drifts with the pair's I/gm, and each bank bit was one
       device scaled in length, whose end effects weigh eight times more in
       bit 0 than in bit 3.
     - serious
     - Banks of identical unit devices; the drift is judged by injected
       offsets.
     - ``cmp_trim`` at every corner; ``make crossings``;
       ``offset_injection`` at every corner
   * - R18
     - At tt five of sixteen further inputs read 1.0 to 1.2 LSB off.
     - moderate
     - Expected to go with R12. The static error budget is 0.5 LSB.
     - ``adc_dc`` with the step control of R12
   * - R19
     - Documents gave the drawn comparator's slow miss as decision time only,
       and a power figure of cell netlists without wiring as the macro's.
     - moderate
     - Trim span, DC and ripple rows marked; power conditions stated.
     - ``comparator_extracted``, pending
   * - R20
     - The drawn comparator's extracted trim span fell below 25 mV at tt,
       and no row judged it.
     - moderate
     - Precharge drains inside, narrower bank gate bars, short pair straps
       (design notes, note 1.19).
     - ``cmp_span`` in ``signoff/comparator.toml`` (rows trim_span and
       trim_span_slow)
   * - P1
     - A trim unit of 8 % to 10 % of the node gives a 4.5 mV to 5.6 mV
       first step with the measured I/gm, and a 4.3 mV part keeps code 0.
     - serious
     - The unit is near 5.5 % of the node, with the first step at 3.4 mV or
       less at 27 C and 1.8 V at every process corner.
     - ``cmp_trim``
   * - P2
     - An 8 kOhm top switch leaves the first conversion after idle at
       code 245 about 4 LSB off.
     - serious
     - The whole sampling path is budgeted at tau of 5 ns or less, the top
       switch at 3 kOhm or less.
     - ``switch_ron`` (row top_ron) at every corner; ``adc_dc`` starts
       from idle at code 10
   * - P3
     - Unresolved strobes alone would not show a latch that regenerates to
       the wrong rail.
     - serious
     - A captured bit is compared with the sign of the residue at its
       strobe.
     - ``adc_dc`` and ``adc_ripple`` (row wrong_decisions); ``make
       accuracy`` at tt, slow and fast
   * - P4
     - A one-hot sequencer with 14 up and dn registers needs about 1240
       transistors.
     - moderate
     - The bit select is decoded from the up and dn pairs, which leaves 1153
       transistors.
     - ``make logic`` prints the count
   * - P5
     - A stress rule between any two terminals fails a bootstrapped switch by
       construction.
     - moderate
     - Gate to bulk is judged only while the channel is not inverted.
     - ``stress``; ``tests/test_device_stress.py``
