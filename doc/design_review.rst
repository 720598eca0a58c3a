Design review
=============

The plan of ROMSI was reviewed before any circuit was drawn. The reviewers had the specification and
the plan only, worked cases by hand from the kit's model parameters and simulated nothing. Each finding
below changed the plan, and no requirement was eased. The last column names the bench or run in this
project that now covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sensor's 10 nS shunt draws 0.9 V x Gs x tau from node N while padtop rises. With a 21 kOhm
       excitation switch (tau 1.09 us at 52 pF), adding Cp2 = 50 pF moves Vout by about 2.4 mV, twice
       the specification's 1.2 mV.
     - serious
     - The excitation switch passes 0.9 V with at most 2.7 kOhm at slow, so tau stays under 0.15 us
       at 52 pF. The shunt term is booked in the shift budget.
     - ``parasitics`` bench, Gs kept in the sensor model, every corner
   * - Node N floats between clk1 falling and clk2 rising with padtop at avss, so the shunt removes
       9 nA for the whole gap. A 1 us gap gives 2.25 mV of offset, up to 5.9 mV with the padtop rise.
     - serious
     - Gap held to 50 to 200 ns and the clk1a lead to 20 to 200 ns at every corner. Charge lost during
       the lead is cancelled by the CDS.
     - ``offset`` and ``transfer`` benches with Gs, ``make clkgen`` for gap and lead
   * - A power-down bench that starts from the operating point finds the bias in its zero state and
       reads a few nA, while a bias whose enable cuts only part of it keeps hundreds of nA after a real
       burst.
     - serious
     - The power-down bench runs a burst past its first flag, drops en in phase 2 and averages the avdd
       current from 100 us later. The wake bench starts from that state.
     - ``powerdown`` and ``wake`` benches, every corner
   * - Start-up and wake figures judged against their own final values pass with a dead circuit: a
       bias stuck at zero reaches 90% of zero at once, and a clamped output gives equal first and last
       samples.
     - serious
     - The start-up bench reports a failing time when the final current is below half its typical
       design value. The wake bench uses Csen = 0.7 pF and reports a failing error when its last sample
       is more than 25% of the ideal step away.
     - ``startup`` and ``wake`` benches
   * - The MIM model's edge term moves the 25 fF Cref unit by -16% to +18% and the 250 fF Cf unit by
       -12% to +13%. With fixed codes Vout reaches 0.485 V at fast and 1.228 V at slow, outside the
       first 0.5 to 1.25 V gain window, and the lvt buffer tail keeps about 50 mV at ss, 1.7 V, 0 C.
     - serious
     - Gain window of the OTA and buffer widened to 0.45 to 1.26 V at every corner and at that crossing,
       with 0.1 V across the buffer tail.
     - ``transfer`` bench INL at fast and slow, ``make ota-gain``
   * - A three-bit hold-off code flags edge 9 at code 7, past the eighth clock, and at code 0 flags a
       sample 67 us after bias_en, inside the 100 us allowed for start-up.
     - serious
     - holdoff[1:0] gives a hold-off of code + 2 cycles, so the first flag falls on edge 4 to 7.
     - ``wake`` bench at codes 0 and 3
   * - Once Sbp opens, the OTA sees Ccds in series with about 18 pF on N. With Ccds = 5 pF that is
       3.9 pF, short of the 5 pF phase-1 load that the noise budget assumes, although the noise row
       still holds at about 1.3 fF.
     - minor
     - Ccds floor raised to 7 pF, and the load rule stated as the series value.
     - ``noise`` bench, every corner

Code changes, the drawn core and the resistive mode
---------------------------------------------------

The rules for changing codes and modes, the drawn core and the resistive mode were added to the plan
after the whole circuit ran at every corner on the schematic, and were reviewed in the same way by
hand. The last finding came from reading the first netlists against the drawn-core plan.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A Cref unit deselected in phase 2 keeps a floating top plate while its bottom plate returns to
       vexc, so the plate rises to about 1.8 V, and leakage moves an idle plate as well. When the code
       selects the unit again in phase 1, it returns about 1.8 pC to N (69 mV on 26 pF). Ccds passes
       the step to g, and the OTA cannot settle it before phase 2, so the next sample is spoiled.
     - serious
     - Every deselected unit of both banks has its top plate held at vref by a small switch on the
       inverse select, so it rejoins N with its phase-1 charge. Codes change while clk is high and at
       least 2 us before it falls.
     - ``code_change`` bench, every corner, at most 0.1% of span
   * - Raising mode in phase 1, 1 us before clk falls, at 1 kHz with a 1.3 MOhm sensor, kicks vres by
       92 mV through Cres. It recovers with a 17 us time constant, so the next sample keeps 66 mV at
       Vout (11% of span) while valid stays high.
     - serious
     - mode changes only while en is low, and the hold-off of at least two cycles lets vres settle.
       The sequencer takes mode at the edge that wakes the bias and holds it until power-down, so a
       change while converting waits for the next wake-up.
     - ``mode_change`` bench, every corner, and the mode checks of the ``logic`` bench
   * - Once romsi_core is extracted as one flat netlist, the OTA loop of phase 1 (out, Sfb, g, inn)
       lies wholly inside it, so no loop-gain probe can be placed, and the schematic fallback has no
       wire loads.
     - serious
     - romsi_core brings the OTA output (out) and the far side of Sfb (fb) out as two ports, which
       romsi_analog joins. Both phase loops cross that break.
     - ``ota_loop`` bench on the extracted core, both phases, every corner
   * - Eight Rsen values at 1 kHz, three cycles each, simulate 24 ms, about 75 CPU minutes a corner,
       which alone exceeds the 30 minutes allowed for a signoff run.
     - serious
     - The signoff bench runs at 15 kHz with Iref = 10 uA and Rsen from 50 to 130 kOhm, which covers the
       same vres range through the same Cres and Cf. The 1 kHz sweep up to 1.3 MOhm becomes a make
       target with recorded results.
     - ``resistive`` bench in signoff, every corner, and ``make resistive-sweep``, recorded in
       ``doc/resistive_sweep.rst``
   * - Ccds had its bottom plates (met3, the larger parasitic, facing the substrate) on g, the OTA
       input, which floats in phase 2. Substrate noise and the bottom-plate capacitance then sit on the
       high-impedance node, and the kit's MIM model shows neither.
     - minor
     - Bottom plates on N, which Sbp and the loop hold and which already carries Cp1, and top plates
       on g. The schematic names the top plate first, as the drawing has it.
     - LVS of the drawn core, and the extracted core in every bench that holds it

Resistive mode against the built circuit
----------------------------------------

Once the drawn core, the bank ties and the model were built, the resistive mode was worked through
the landed netlists by hand in the same way, and nothing was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 2 pF electrode left on the pads in resistive mode, Cref 0, Cf 15, tt, 15 kHz. A toggling
       padtop still puts Csen x 0.9 V on N each cycle and moves Vout by about 0.45 V, so vres = 0.5 V
       reads 0.15 V and every vres under 0.9 V falls below the 0.45 V floor of the OTA and buffer.
       Cancelling it with Cref 80 leaves 22.5 mV of Vout for every 100 fF of proximity, and holding
       padtop at avss lets the 10 nS shunt draw 9 nA from N for all of phase 2 (75 mV).
     - serious
     - While mode is high padtop is held at vexc in both phases. The excitation switches take their
       own phases from the clock generator (excite is clk2 or mode, ground is clk1 and not mode),
       which enter the core on ports of their own. The electrode then only raises the noise gain from
       4.25 to 4.75, and Cp2 draws no excitation power.
     - ``resistive`` bench with a 2 pF electrode and its shunt on the pads, every corner
   * - A Cres path with its bottom-plate phases swapped gives Vout from 1.2 down to 0.6 V with the
       INL of the right circuit, and a mode that never reaches the select switch leaves Vout near vref
       at every Rsen with an INL near zero. Neither moves a row that judges only the INL.
     - serious
     - The resistive bench prints a signed gain error against Cres x Iref / Cf and the distance of
       either end sample from its ideal value (0.6 V at 50 kOhm, 1.2 V at 130 kOhm), which a row
       holds to 25% of span. The distance is a figure and does not stop the bench, because a bench
       that stops leaves the gain row of a planted fault with no value to judge.
     - ``resistive`` bench with its gain and end rows, and the planted fault ``fault_cres`` with
       the phases swapped
   * - A 1 kHz sweep built like the transfer bench samples edges 8 to 29, about 29 ms and 90 CPU
       minutes a corner, and a mode-change bench at 1 kHz would take about 10 ms, 30 CPU minutes a
       corner, and fill the signoff run alone.
     - minor
     - The 1 kHz make target steps Rsen in phase 2 and takes one cycle a value, about 15 ms a corner.
       The mode-change bench runs at 15 kHz with Rsen = 130 kOhm, about 1.3 ms, where the two-cycle
       hold-off is still 79 time constants of vres.
     - ``make resistive-sweep``, recorded in ``doc/resistive_sweep.rst``, and the ``mode_change``
       bench in signoff

Output noise and the drawn macro
--------------------------------

Once the whole specification was met, the plan gained the buffer's noise redesign, a layout for every
block and the macro's assembly with its LEF. The plan was worked through by hand against the landed
netlists, nothing was simulated, and each finding changed the plan. No requirement was eased. Where
the part that a finding guards is not drawn yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The extraction adds about 0.24 fF per um of plate edge between a MIM's plates, which the kit's
       model leaves out. Banks drawn with the present unit sides (3.386 and 11.03 um) give a 28.2 fF
       Cref unit (+12.9%) and a 260.5 fF Cf unit (+4.2%). Code 80 is then 2.258 pF and code 15
       4.168 pF, so the offset at Csen = Cref is 55.7 mV, the recovered Csen is 195 to 300 fF off, and
       at slow the top of the span reaches 1.268 V. Rows on bit ratios alone pass, because equal units
       keep their ratios.
     - serious
     - Unit sides are sized for their extracted capacitance inside the dummy ring, from one table that
       ``tools/make_banks.py`` and the bank scripts share. Each bank's row holds the unit fitted over
       the codes within 0.5% of its nominal value at tt, and each bit's ratio at every corner.
     - The ``cref_unit`` and ``cref_weights`` rows of ``signoff/romsi_cref_bank.toml``, ``cf_unit``
       and ``cf_weights`` of ``signoff/romsi_cf_bank.toml`` and ``cres_value`` of
       ``signoff/romsi_cres.toml``, each on its block's extraction, and the offset, function and
       transfer rows of ``signoff/romsi.toml``, whose benches simulate the drawn banks
   * - Once the buffer, the Cf bank and Cres are drawn, their benches simulate the extraction, which a
       schematic patch never reaches. ``buffer_stability`` would stay at 70.7 deg and the planted
       buffer fault would not be caught.
     - serious
     - A planted fault in a drawn block patches its gdstk script and its schematic alike, so LVS still
       matches and the named row moves.
     - The faults check of each block's signoff run: ``fault_circuit`` in
       ``signoff/romsi_buffer.toml`` patches the buffer script and schematic, ``fault_circuit_model``
       in ``signoff/romsi_cf_bank.toml`` the one unit table, and ``fault_cres`` in
       ``signoff/romsi_cres.toml`` the Cres script and its generator
   * - Drawing the 12 Cres units inside the Cf bank's cell gives netgen 44 MIMs against 32 in the Cf
       schematic and leaves romsi_cres without capacitors, so both LVS runs fail. Judged alone, an
       extracted Cres (3.126 pF with its fringe) against a schematic Cf unit is 4.2% off a 0.5% ratio
       row.
     - serious
     - Cres is its own leaf, drawn from the Cf unit cell with its own dummy ring and placed against the
       Cf array in the macro. Its row is absolute, 3.000 pF within 0.5% at tt on the extraction.
     - The LVS and ``cres_value`` row of ``signoff/romsi_cres.toml``, and the resistive rows of
       ``signoff/romsi.toml`` on the drawn Cres and Cf bank, each from its own extraction, and the
       LVS of ``signoff/romsi_analog.toml``, where the macro's extraction holds both arrays side by
       side and matches 813 devices in the CI run that the README's Results section names.
   * - Raising the buffer pair's gm against its load's at a fixed current means a lower load gm/ID.
       Halving the load gm raises its overdrive by about 125 mV at 0 C, and the 0.1 V that the pair
       has left at an input of 1.26 V at ss, 1.7 V, 0 C becomes -0.03 V, so the top of the slow span is
       read through a first stage without gain.
     - serious
     - The load keeps its gm/ID and its 0.7 V source-gate voltage. The buffer's noise falls through
       the bias noise in its sinks and tail, more first-stage current at the same gm/ID and a larger
       Miller capacitor. The input-range crossing is run again.
     - ``make buffer-noise`` (``doc/buffer_noise.rst``), the stretch row at every corner, and the
       buffer rows of ``doc/crossings.rst``
   * - With seven more configurations run one after another, CI grows from 19 to about 40 minutes
       against its 30-minute aim.
     - serious
     - ``make check`` runs the configurations four at a time, the longest first, and prints each one's
       time. No check is dropped.
     - The times that ``make check`` prints at the end of every CI run
   * - Narrowing the buffer to a time constant near 1 us breaks its own budget of a 0.45 V step to
       0.01% in 10 us, because the linear part needs 9.2 time constants and slewing adds about 5.7 us.
     - minor
     - The time constant stays near 0.6 us or less, so the rest of the noise cut comes from the
       density.
     - The buffer's step-settling row in ``benches/blocks.toml``, recorded in ``doc/buffer_noise.rst``
   * - ``cells/romsi_analog.spice`` holds seven ideal wire-load capacitors, which fail the macro's
       LVS, and the bank and Cres cells tap the substrate from both avss and dvss, which Magic shorts.
     - minor
     - The wire loads between blocks move into the models configuration's fixture once the macro is
       drawn, and the driver regions carry the marker that keeps dvss apart.
     - The LVS of the bank and Cres configurations, whose dvss rings carry 81/53, and the LVS of
       ``signoff/romsi_analog.toml`` against ``cells/romsi_analog.spice``, which holds no wire load.
       The wiring between blocks went to ``benches/romsi_wire_loads.spice``, an include of the
       models configuration's decks alone (see the last row of the next table).

The buffer's input load and the assembled macro
-----------------------------------------------

Once the noise redesign and the drawn buffer, bias and clock generator had landed, the plan gained
the repair of the buffer's input capacitance, the rule of few fingers, the macro's LEF and symbol
and a CPU budget for every bench. The plan was worked through by hand against the landed netlists,
RTL, layout scripts and gm/ID tables, nothing was simulated, and each finding changed the plan. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pin paragraph gave the sequencer as RTL but listed neither its mode input nor its
       mode_held output, and every bench drives the macro's mode pin from mode_held. Driven from a
       register, mode rises in phase 1 at 1 kHz with Rsen = 1.3 MOhm, vres is kicked by 92 mV and
       Vout is 66 mV off while valid stays high.
     - serious
     - The pin paragraph and the sequencer row list mode and mode_held, and the macro's mode pin is
       driven from mode_held only, as the datasheet, the symbol's test schematic and the pin map say.
     - The pin maps of the README and datasheet list mode and mode_held and say that the macro's
       mode pin is driven from mode_held only, and the ``mode_change`` bench drives it so. The
       symbol's test schematic ``xschem/romsi_analog_test.sch`` puts the mode pin on mode_held with a
       note saying why, and ``tests/test_symbol.py``, run by ``make test`` in the CI run that the
       README's Results section names, netlists it with xschem and fails if the mode pin is on any
       other net.
   * - ``layout/devices.py`` drew no 81/53 marker, and every nfet row of romsi_clkgen sits in a p-tap
       ring on dvss. In the macro the shared substrate joins dvss to avss and the macro's LVS fails.
     - serious
     - Every ring and tap tied to dvss carries 81/53, drawn by ``ring()`` in ``layout/devices.py``
       with every dvss ring, the clock generator's included.
     - The LVS of ``signoff/romsi_clkgen.toml`` and of the bank and Cres configurations with the
       markers drawn, and the LVS of ``signoff/romsi_analog.toml`` in the CI run that the README's
       Results section names, where the drawn macro matches ``cells/romsi_analog.spice`` (813 devices
       and 27 ports) with avss and dvss kept apart in one substrate.
   * - The buffer pair made shorter at the same W/L loses Vgs headroom: 43 mV more Vgs at
       L = 0.5 um, so the 100 mV on the tail at an input of 0.45 V at ss, 1.7 V, 0 C becomes about
       57 mV.
     - serious
     - The pair is sized for equal Vgs, W = 730 um at L = 0.5 um (Vgs 0.272 V, gm/ID 28.0).
     - ``make buffer-input`` (``doc/buffer_input.rst``) and the ``buffer_input`` row of
       ``signoff/romsi_buffer.toml``, ``make buffer-noise``, the tail and pair headroom that the
       ``buffer_loop`` bench prints at 0.45, 0.9 and 1.26 V, the buffer rows of
       ``doc/crossings.rst`` and the offset row of ``signoff/romsi.toml``
   * - A rule of 1.5 times the schematic time for a newly drawn block compounds over the banks and
       Cres to about 3.4 times, and the model bench's four decks at once left about 1,090 CPU s a
       corner out of the bench sum.
     - serious
     - One rule: a CPU budget a bench a corner with every block extracted, the model bench counted
       as the sum of its decks, and ``.ci/run`` within 240 CPU minutes and 45 minutes on 8 cores,
       aiming at 30.
     - The bench and configuration times of the CI run in ``doc/run_time.rst``
   * - The pfet enable clamps of the buffer, OTA and bias sit on avdd with their gates on bias_en
       from the dvdd domain. With avdd 1.9 V and dvdd 1.7 V at ff, 70 C each sits at Vsg = 0.2 V,
       an estimated 30 to 300 nA a clamp.
     - minor
     - Run avdd 1.9 V against dvdd 1.7 V at ff, 70 C once as a crossing. If a current moves, the
       clamps take a copy of en made on avdd.
     - The supply-split crossing of the powerdown, power and buffer_loop benches in
       ``doc/crossings.rst``
   * - Sized for its extracted 250 fF, the Cf unit side becomes about 10.80 um, while romsi_cres's
       hand-written schematic kept 11.03 um units, 2.1% off, over the 1% that LVS allows.
     - minor
     - romsi_cres's schematic takes its unit from the one table as well.
     - ``tools/make_banks.py`` writes ``cells/romsi_cres.spice`` from ``tools/mim_units.toml``, and
       the LVS of ``signoff/romsi_cres.toml`` matches it against the drawn Cres
   * - The plan named the bank pins cref[7:0] and cf[4:0], while the subcircuit, the labels and so
       Magic's LEF use cref7 to cref0 and cf4 to cf0.
     - minor
     - One spelling, cref7 to cref0 and cf4 to cf0, in the plan, labels, LEF, symbol and datasheet.
     - The drawn banks label their pins cref7 to cref0 and cf4 to cf0, and the pin maps of the
       README and datasheet spell them so. In the CI run that the README's Results section names,
       the LEF check of ``signoff/romsi_analog.toml`` finds the 27 pins of Magic's LEF, spelled as
       the subcircuit's ports, and ``tests/test_symbol.py`` matches the symbol's pin names and the
       netlisted instance with the subcircuit's ports in order.
   * - Three of the seven wire-load estimates (out, clk1, clk2) sit on nets inside romsi_analog,
       which a fixture cannot reach, and ``benches/romsi_testbench.spice`` also serves the macro's
       configuration, where the extraction holds the wiring, so an estimate there counts twice.
     - minor
     - Once romsi_analog is drawn, the models configuration gives it its layout key; where signoff
       cannot keep the leaf benches on their leaves' extractions, the estimates go into an include
       that only the models configuration's decks use.
     - signoff takes a listed parent's layout in place of its children's, so the models
       configuration keeps the seven leaves listed and the macro unlisted. One run with romsi_analog
       listed and keyed (``signoff sim signoff/romsi.toml transfer buffer_loop startup ota_loop
       --corner tt -j 4``, described in ``doc/macro_layout.rst``) showed that ota_loop, buffer_loop
       and startup kept their leaves' extractions, while transfer held the macro's extraction alone
       and so left the INL row on romsi_core unmeasured. The wiring between blocks is therefore the
       measured difference between the macro's extraction and its leaves', written by
       ``tools/wire_loads.py`` into ``benches/romsi_wire_loads.spice``, which only the models
       configuration's converting decks include, with the three inner nets reached by hierarchical
       names. The whole extracted macro is simulated by ``signoff/romsi_analog.toml``, whose deck
       adds no wiring. The same command without romsi_analog listed, on the committed tree, shows
       each bench on its leaves' extractions.
   * - At Cp1 = 10 pF and 15 kHz, Cf codes 0 and 3 do not settle in phase 2. The noise estimate
       omits switch and wiring capacitance on N.
     - minor
     - Stated in the datasheet and model README.
     - No bench
