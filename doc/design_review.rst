Design review
=============

The plan of pearl_adc was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run), and each finding below was shown with a failing case.
The plan was then fixed, and no limit was eased. A second reading of the plan added the cases R1 to R3, and
a review of the first converter that landed added R4 to R8. C1 is the change of the comparator's input
scheme, and C2 to C7 are the findings of a reviewer who had no part in it. That reviewer read the
change, the notes and the benches, and ran single-cell decks of one comparator on 167 fF inputs (six
cells on 1 pF) at five corner and supply cases. With the dummies the differential kick at the +312.5 mV
threshold fell from about 12 mV to 1.6 mV at most, and no gate, junction or leakage concern was found.
A third review of the landed converter, which read every netlist and bench, the pending list and
the tests, and ran the model at a second tone, added V1 to V8.

Each row names the test or run that covers it. A row whose cover is not built yet says so, and its
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A switched-capacitor CMFB on the whole folding current closes the common-mode loop with a sense gain
       near 0.9 against a differential feedback factor near 0.22, crosses over four times higher and keeps
       about 40 degrees.
     - blocks the three pm_cm rows
     - The CMFB steers a split part of the folding current, and the sizing tool applies equation 3 to the
       common-mode loop.
     - ``mdac1_loop`` to ``mdac3_loop`` (pm_cm_deg) at every corner, and the tool's known-answer test of the
       common-mode crossover (``tests/test_sizing.py``).
   * - D2
     - At a 60 degree margin the two-pole loop rings (damping 0.61) and misses 2 mV at 20 ns at ss_cold.
     - blocks mdac1_settling at ss_cold
     - Crossover at least 60 MHz at ss_cold, margin at least 65 degrees at every corner, and the tool checks
       the two-pole step error.
     - ``mdac1_settle`` at every corner, and the tool's known-answer test of the step error.
   * - D3
     - A minimum-length transmission gate at 0.6 V barely conducts at ss_cold, where the two thresholds add
       to more than the supply.
     - blocks sndr_corners and mdac1_settling
     - Split half capacitors make the DAC's middle level, the top-plate switches are NMOS at 0.3 V, MDAC1's
       input is bootstrapped, and the other mid-rail switches are longer-channel gates sized from the tool's
       switch table.
     - The tool's switch table at ss_cold, ``adc_sine`` and ``mdac1_settle`` at ss_cold.
   * - D4
     - A late comparator decision gives the DAC one level and the logic another, a 64 LSB error in stage 1.
     - degrades SNDR
     - Each stage's decisions are frozen at the start of its amplification phase by the comparator's gated
       SR latch, and both the DAC and pearl_correct read the frozen value.
     - ``comparator_freeze`` at ss_cold: the real phase generator, a DAC slice and a kit flip-flop on
       clk_dig, with the input searched to within 4.9 uV of the trip point. The DAC and the flip-flop
       read the same level in every run. The window is printed only when the search saw both decisions,
       and a planted stuck comparator (``comparator_set_gate_tied_high``) fails it (V6).
   * - D5
     - A common-mode difference between the signal and threshold pairs scales the comparator threshold.
     - degrades margin
     - Every used ladder tap is decoupled by at least 1 pF, the redundancy budget carries a 6 mV line, and
       the amplifiers' output common mode is held at vcm at every corner (R4).
     - ``comparator_threshold`` at every corner, which names the common-mode term of each family's outer
       threshold (``sub2_cm_mv`` and the like) and the MDAC output common mode at the latch
       (``sub2_mode_mv``). Before CI on the extracted MDAC1, sub2_mode was -4.2, -6.2 and +1.4 mV and
       sub3_mode +29 mV at ss_cold, and flash_mode -13.6 mV at tt. The rows that miss stand in
       ``signoff/pending``.
   * - D6
     - The rule that no two terminals are more than 1.32 V apart cannot hold for a bootstrapped switch.
     - contradiction in the plan
     - Gate to source and gate to drain stay within 1.32 V in every state, and junctions within breakdown.
     - ``bootstrap_stress`` at every corner, built from the converter's own MDAC1 (extracted), hold cell,
       sub-ADC1, MDAC2, phase generator, bias and ladder, with a +1 dBFS input and pd raised while
       tracking. It meets the rule at tt and ss_cold. At ff_hot the hold boosters' XM9 and XM10 see phi1e
       33 mV below vssa and 11 mV above vdda in the off state (1.345 V, V4), and the rows stand in
       ``signoff/pending``.
   * - D7
     - Timed from the start of a 10 us supply ramp, bias_start reads about 9 us; timed from its end, a
       generator that tracks the supply reads negative.
     - blocks bias_startup
     - The ramp case is timed from the moment the supply reaches its final value, the figure is the larger
       of zero and the last exit from the 2 % band, and a generator that never starts fails its measure.
     - ``bias_start`` at every corner, with the three amplifiers as loads and pdb from the top level's
       inverter, and the planted fault ``bias_startup_gate_tied_low``, caught at ss_cold (468 ns).
   * - D8
     - "Release to the last bad code" passes a code registered at 980 ns that stays on the output past 1 us.
     - lenient by one period
     - settle_ns is the time of the output update that starts the final run of good codes.
     - ``adc_wake`` at every corner, and ``tests/test_measure.py`` on code lists with known answers.
   * - D9
     - pearl_correct through d_cosim draws nothing in ngspice, so its leakage is missing from adc_sleep.
     - degrades margin
     - adc_sleep instances pearl_correct as Yosys gates of the kit's library, simulated with the kit's cell
       SPICE.
     - ``adc_sleep`` at ff_hot.
   * - D10
     - Fed with stage 3 capacitors below the 20 fF floor, equation 3 sizes MDAC2's second stage 2.1 times
       too small (about 39 degrees).
     - blocks mdac2_pm_diff
     - The floor sits inside equation 1, equation 3 takes the loads actually built and the full two-stage
       pole, and gm1 is the larger of the noise and settling needs.
     - The tool's known-answer tests, ``mdac2_loop`` and ``mdac3_loop`` at every corner.
   * - D11
     - At about 22 s a conversion, one sign-off run costs about 240 core-minutes, over the 120-minute CI limit
       on 2 cores.
     - blocks CI on a 2-core machine
     - At most 15 s a conversion, adc_sine gets 60 minutes and starts settled, adc_wake holds one converter
       and stops 1.2 us after release. The phase generator's early offsets are RC ramps, mdac1_settle holds
       stage 1 and its load only, and the whole-converter decks run at a 0.5 ns step limit (R8).
     - The measured cost per conversion and the core-minutes of each bench in the README, and the CI wall
       time.
   * - D12
     - About 390 um of single off devices across the supply leak 1.8 to 4.7 uA at ff_hot.
     - blocks sleep_current
     - At most 300 um of single off devices across the supply, the rest stacked or behind a gated header.
     - ``adc_sleep`` at ff_hot, which prints the simulated current and, beside it, the sizing tool's
       estimate from each device's state at the end of the run (``leakage_estimate_ua``, a row of the
       project's own). The estimate counts the phase drivers behind the gated header as single devices,
       because it reads no topology, so its width (``off_width_um``) is not the 300 um of the plan.
   * - R1
     - An MDAC1 common-mode fault freezes the residue at zero, every code reads 448 instead of 460, and a
       wake-up figure referred to the run's own last codes passes.
     - hides a dead converter
     - The steady-state reference of adc_wake is refused when it is more than 4 LSB from the ideal code,
       and the wake-up codes are timed against it. A second converter that started settled gave the
       reference at first. It doubled the bench's cost, so the reference is now the mean of the same
       converter's last eight codes, 0.8 to 1.2 us after release, under the same refusal.
     - ``adc_wake`` at every corner, and ``tests/test_post.py`` with a stuck residue (code 448 against 460).
   * - R2
     - After a supply ramp with pd low, pearl_correct is never reset, and valid can power up high.
     - wrong codes flagged valid
     - pd must be held high for at least one clk period after the supplies are up, before code or valid
       is used. The port table states it.
     - The logic's reset test in Icarus covers reset by pd. A power-on reset was not added.
   * - R3
     - A 20 mV common-mode offset of the input pins moves sub-ADC1's thresholds by about 40 mV and
       overruns the redundancy.
     - degrades SNDR
     - The pins' common mode must lie within 9 mV of the reference midpoint (vcm). The port table states it.
     - ``comparator_threshold`` at every corner gives sub-ADC1's +312.5 mV threshold with the pins' common
       mode 9 mV below and above vcm (``sub1_band_low_mv``, ``sub1_band_high_mv``). Before CI on the extracted
       MDAC1 they were +9.8 and -13.2 mV at tt and +17.9 and -12.1 mV at ss_cold, so the low end misses at
       ss_cold and stands in ``signoff/pending``.
   * - R4
     - With the bias block, the MDAC1 output common mode sat 19 to 40 mV from vcm at ss_cold and ff_hot,
       because the common-mode loop had to supply the folding mirrors' corner-dependent imbalance through a
       49 uS steering pair. The two-pair comparators then moved the +312.5 mV threshold by up to 12 mV.
     - degrades margin
     - The folding sinks take their bias from a replica of half the folding node, the CMFB switches beside
       the sense node are narrower, and in power-down the outputs are tied to vcm and the sense node to
       vssa. The static output common mode is within 4.4 mV of vcm at every corner.
     - The sizing tool's trim deck at every corner, and ``comparator_threshold`` (``sub2_mode_mv``,
       ``sub3_mode_mv``, ``flash_mode_mv``). In switched operation MDAC2 and MDAC3 still sit up to 30 mV
       from vcm at the latch at ss_cold, and those rows stand in ``signoff/pending``.
   * - R5
     - The loop benches fed the amplifiers 10 uA and vcmi from ideal sources, while the bias block gives
       6.5 uA and 0.262 V at ss_cold. MDAC1's differential margin there was 70.7 degrees on the ideal
       source and is 66.9 on the real one.
     - hides margin
     - ``mdac1_loop`` to ``mdac3_loop`` hold the bias block, which feeds each amplifier and its next stage
       as in the converter.
     - ``mdac1_loop`` to ``mdac3_loop`` at every corner.
   * - R6
     - ``bootstrap_track`` retyped the switches and still modelled a 4.5 um hold switch on 150 fF, not the
       converter's hold.
     - stale evidence
     - The bench is removed. ``bootstrap_stress`` instances the converter's own cells, and the hold switches
       and capacitors are a cell of their own (``sample_hold``) so that nothing is copied.
     - ``bootstrap_stress`` at every corner.
   * - R7
     - ``mdac1_settle`` prints its figure in mV, and a figure under about a thirtieth of the 2 mV limit is
       read by signoff as printed in the wrong unit, so 0.047 mV made the row "not measured".
     - check that cannot judge
     - The bench's entry lists ``error_mv`` under ``as_printed``.
     - ``mdac1_settle`` at every corner.
   * - R8
     - A 0.1 ns step limit, kept for d_cosim, makes a conversion cost 32 to 35 s, and a 2 ns limit with the
       logic delay at 2 ns stopped runs with "Timestep too small".
     - blocks CI on a 2-core machine
     - The logic's output delay (3 ns) is longer than any step. The remaining stops came with the
       dac_bridge that turned the code into analog bits: without it a run passed the instant where it had
       stopped. The code stays on event nodes and is dumped with ``eprvcd``, and adc_sine and adc_wake run
       at a 0.5 ns limit, about a tenth dearer than 2 ns. Later stops 2.2 to 2.5 ns after a rising clock
       edge came from phase edges taken inside one 0.2 ns step: the decks now put breakpoints every 0.3 ns
       from 1.6 to 4.6 ns after each clock edge, and take the operating point in one analog pass
       (``noopalter``). Every adc_sine and adc_wake run of the CI runs then ran through, at 15.1 to 18.9 s a
       conversion at tt with eight simulations on eight cores and 17.0 s for conversions 11 to 34 on an
       idle core, so the 15 s of D11 is not shown met.
     - Every whole-converter run at every corner and mismatch sample in the sign-off run, and the cost
       figures in the README.
   * - C1
     - The comparator's input devices draw their channel charge from the node they read when the tail
       falls, in proportion to each gate's voltage, so six cells on the 1 pF hold took about 4 % of the
       held signal and the outer thresholds moved by 20 to 120 mV. A capacitor to the clock returns only
       the common part.
     - degrades margin
     - A change of the comparator's input scheme, read since by a reviewer who had no part in it (C2 to
       C7). Each of the
       four input gates carries an NMOS dummy whose source and drain sit on the clock behind about 5 kohm,
       so its channel is present in reset and leaves as the tail falls, returning the same gate-dependent
       charge. Each input then presents 11.2 fF in reset instead of 5.0 fF, which the MDAC loads and the
       sizing tool's comparator input must carry.
     - ``comparator_threshold`` at every corner, and ``mdac1_loop`` to ``mdac3_loop`` for the heavier load.
       sub-ADC1, sub-ADC2 and the flash still miss at one or more corners, and those rows stand in
       ``signoff/pending``.
   * - C2
     - A dummy returns its charge when clkd reaches its gate voltage less a threshold, while the tail
       turns on when clk reaches its own threshold, so the return comes late at ff_hot and early at
       ss_cold (+3.1 and +0.1 mV of common mode 0.3 ns after the edge, single cell). On a residue node
       that becomes the 10 to 17 mV rise behind sub-ADC2 (+17.0 mV) and the flash (+36.1 mV) at ff_hot.
     - degrades margin
     - Open. A release that follows the tail's threshold, for example a clkd from a replica.
     - ``comparator_threshold`` at the three locked corners only.
   * - C3
     - The kick and common-mode terms of sub-ADC1 and sub-ADC3 at ff_hot (-42.9 against +78 mV, -54.8
       against +72.6 mV) come from one slope fitted to two evaluations, while a single cell keeps at most
       1.6 mV of differential kick, so the split points at the kick when the common mode is the cause.
     - hides margin
     - Open. A slope from three or more common-mode points a comparator, or a direct reading of the input
       difference between the latch edge and the start of regeneration.
     - None yet.
   * - C4
     - sub-ADC1 sits near +28 mV at every corner because the hold drops 26 to 46 mV in common mode when
       its switch opens. The old cell's uncancelled kick of about -12 mV used to offset that term (D5).
     - degrades margin
     - A 23 fF capacitor from lat1 to each hold plate returns the switches' channel charge as the
       comparators start to integrate. The bench also held its own copy of an older, larger hold switch
       and now instances sample_hold. sub-ADC1's threshold error is +3.8, +4.3 and +0.6 mV at tt, ss_cold
       and ff_hot (comparator_threshold, schematic). The fitted split of C3 still puts about +20 mV in
       the common-mode term, because the bench reads the hold's common mode before the charge returns.
     - ``comparator_threshold`` at every corner.
   * - C5
     - The figures with the dummies (thresholds, loop margins at ss_cold, the mismatch samples) were taken
       before the split phase drivers and the resized ota1, and the figures after those changes were
       taken without the dummies.
     - stale evidence
     - The sign-off run of CI on the merged circuit gave every row again, adc_sine with the dummies at
       ss_cold and ff_hot included. The README's figures and ``signoff/pending`` come from it.
     - The whole sign-off run.
   * - C6
     - Each comparator input presents 11.2 fF in reset instead of 5.0 fF, about 37 fF more on each side
       of the MDAC1 and MDAC2 outputs and 43 fF on MDAC3's, while the sizing tool still carries 5.0 fF.
       At ss_cold the differential margins fell to 65.4 degrees before the resized ota1.
     - degrades margin
     - Open. The tool's comparator input goes to the worst-corner figure and the amplifiers are sized
       again (design notes, comparator load).
     - ``mdac1_loop`` to ``mdac3_loop`` hold the sub-ADCs in reset, so they carry the load.
   * - C7
     - Each cell hangs about 45 fF behind 5 kohm on its latch clock, about 0.55 pF on each of lat1 and
       lat2, while phase_timing loads the line with an ideal 0.5 pF and comparator_decide clocks the cell
       from 50 ohm. The decision time at ss_cold already misses (1.091 ns).
     - hides margin
     - phase_timing runs the whole converter, so every phase and latch line carries its real loads
       (slowest edge 0.36 ns at ss_cold). comparator_decide is still clocked from 50 ohm.
     - ``phase_timing`` at every corner, ``comparator_threshold`` and ``adc_sine``.
   * - V1
     - MDAC1 charges all seven plates of a side through one 2/0.13 um summing-node switch (about 0.4 to 0.7 ns
       on 608 fF), which the sub-ADC1 hold does not have, so the two sample at different instants:
       sub1_aperture 16.1, 28.7 and 12.5 mV at tt, ss_cold and ff_hot. bootstrap_stress fitted plate
       against vin and left that term out.
     - blocks the redundancy at 3 sigma
     - The summing-node switches are 16 um (about an eighth of the old term). Each hold capacitor returns
       to vcmi through a 20 um NMOS with its gate at vdda, biased as that switch is, so the hold's charge
       path moves with the corner as MDAC1's does (a 10 um return to ground moved 15 % from tt to
       ss_cold against 50 % for the summing-node switch). The MDAC1 boosters (22 um capacitor) and
       half-plate devices (2.8 um) are sized for the drawn wiring, and bootstrap_stress fits each time
       constant across its capacitor. On the extracted MDAC1, before CI: tracking_match 1.4, 7.9 and
       3.0 % and sub1_aperture 4.0, 7.2 and 3.5 mV at tt, ss_cold and ff_hot, both met.
     - ``comparator_threshold`` (``sub1_aperture_mv``) and ``bootstrap_stress`` (``tau_mismatch_pct``, each
       time constant fitted across its capacitor) at every corner, on the extracted MDAC1.
   * - V2
     - MDAC2 and MDAC3 opened their feedback switches with the DAC switches as the amplifying phase fell,
       before the next latch edge, so sub-ADC3 and the flash read an open-loop residue.
     - degrades margin
     - MDAC2 and MDAC3 run their feedback switches on psb, as MDAC1 does, so the loop holds each residue
       until the next sampling phase begins. residue_lead_ns 1.24, 1.87 and 0.91 ns (phase_timing,
       schematic). A code-dependent step as the MDAC2 DAC switches open remains on residue 2, and the
       sub-ADC3 and flash rows that still miss stand in ``signoff/pending``.
     - ``phase_timing`` (``residue_lead_ns``, at least 0.2 ns, a row of the project's own) at every corner,
       and the sub-ADC3 and flash rows of ``comparator_threshold``.
   * - V3
     - The comparator's offset was sized for one input pair. Four 0.81 um^2 inputs and 1.5/0.25 um latch
       NMOS gave 10.5 mV sigma against 8 mV.
     - degrades margin
     - Open after three recorded attempts (design notes, comparator). A 5/0.4 um input pair with equal
       dummies and 4/0.25 um latch NMOS gave 6.82 mV and 0.939 ns at ss_cold, but moved the outer
       thresholds in the converter by 11 to 36 mV through the larger gate-drain overlap. The committed cell
       stays, and comparator_offset_sigma and comparator_decide stand in ``signoff/pending``.
     - ``comparator_offset`` (30 fixed-seed samples), ``comparator_decide`` and the kick rows of
       ``comparator_threshold``.
   * - V4
     - XM8 of each booster saw phi's overshoot and the bottom plate dipping about 45 mV below vssa at
       turn-on: 1.352 V at ff_hot on the schematic and 1.43 V extracted.
     - reliability
     - XM6 is 1 um, which halves the bottom-plate dip, and the MDAC1 boosters pull their gates down through
       2 um so that vg no longer falls far ahead of the boost capacitor at turn-off. At ff_hot the figures
       are then set by phi1e itself, 33 mV below vssa and 11 mV above vdda, on the hold boosters' XM9 and
       XM10 in the off state (1.345 V, bootstrap_stress, extracted). phi1e goes 24 mV below vssa before
       each rising edge, kicked by the final driver gates. A cancelling capacitor on each driver took that
       to 2 mV, but left 1.342 V from the MDAC1 booster's turn-on dip and cost hold-off margin, so it was
       not kept. The rows stand in ``signoff/pending``.
     - ``bootstrap_stress`` at every corner on the extracted MDAC1.
   * - V5
     - MDAC1's layout key stayed out of the models configuration, so the locked MDAC1 rows were never
       judged extracted in CI.
     - hides the drawn block
     - ``signoff/pearl_adc.toml`` gives mdac1 its layout, so every bench that holds MDAC1 runs on its
       extracted netlist, and an own row that the drawn block misses stands in ``signoff/pending``. Put
       there, the drawn MDAC1's output common mode sat 39 mV below vcm at the sub-ADC2 latch. Each CMFB
       refresh plate had about 1.4 fF to psb and pa, which stand at other levels at the two instants when
       the plate's charge is set, so the plates moved the common mode by about 30 mV a femtofarad. vssa
       lines beside the upper row's drops and the sense-side switches moved beside their capacitors
       brought it to -4.2 mV at tt (-6.6 mV on the schematic; comparator_threshold, extracted).
     - Every bench that holds mdac1, in the sign-off run.
   * - V6
     - comparator_freeze printed its window as 80 mV / 2^14 on every run, and the threshold script returned
       the bracket when every evaluation decided one way, so a trip 20 mV low read -8 mV.
     - checks that cannot fail
     - A search that does not bracket its answer leaves its figure out (its row reads as not measured), and
       the freeze window is printed only when the bisection saw both decisions.
     - ``tests/test_threshold.py`` with trips 40 mV above and 20 mV below the bracket, and the planted
       stuck-comparator fault, caught by ``comparator_freeze_window``.
   * - V7
     - With no parameters the model lies 1.80 dB from the transistors on adc_sine's 64 conversions, so the
       2 dB agreement does not discriminate. The model has no tracking bandwidth, no hold-to-MDAC1 instant
       and no residue movement at the later latches, and its block decks run on ideal phase sources with
       schematic kT/C.
     - the agreement proves little
     - Open in part. The block decks are clocked by the phase generator from power-down, so no ideal
       source lies between blocks. ``make agreement`` compares the model with the transistors code by
       code: 0.41 LSB rms at 4.0625 MHz and -6 dBFS, 0.87 LSB rms on adc_sine's record (aim 0.5). The
       timing terms and the extracted kT/C are still to be built.
     - ``make agreement`` outside CI. The parts not built stand in ``signoff/pending``.
   * - V8
     - ``make test`` fails without PDK_ROOT and installs no Python package, .ci/run only checked for tools it
       could install, and one sign-off run cost about 244 core-minutes and 47.5 minutes.
     - set-up and CI cost
     - Open in part. The Makefile defaults PDK_ROOT and FLOW_HOME, checks its tools and installs the Python
       packages on first use, and .ci/run installs every Debian-packaged tool it calls and runs the two
       configurations side by side. The cost targets are still open.
     - The README's two commands in a clean clone, and CI's wall time in the README. The cost stands in
       ``signoff/pending``.
