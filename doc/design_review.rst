osabalna design review
======================

The findings of the plan's design reviews, the two cases of the second review of the first cut and
one later finding on the documents (R38), each with the test or run that covers it and its state. R1
to R20 and the two cases give their state in the runs of cd078aa below; R21 to R38 give theirs in
the CI run of ead9be1 on a clean clone, on the honest netlist and over the code windows. "Schematic
run" is ``signoff run signoff/osabalna.toml -D core_layout= -D core_netlist=`` on commit cd078aa,
and "extraction run" is the CI run of commit cd078aa on a clean clone (``make check``: the layout
built from source, ``signoff run signoff/osabalna_core.toml`` and ``signoff run
signoff/osabalna.toml``); "design run" is ``signoff sim`` of one bench, as the design notes say.
Severity: high where a limit of the specification was at stake, medium where a design target was,
low where only a figure's truth was.

.. list-table::
   :header-rows: 1
   :widths: 12 24 6 22 18 18

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - state on the extraction
   * - R1. Trim range one-sided about code 8
     - balance at code 8 left +0.7/-2.2 dB of range; ff_cold ended out of range
     - high
     - c_nom = 4, n0 = 8, R_unit 33 ohm
     - ``benches/codesweep.sp`` (``make review``); rows imbalance_trimmed and imbalance_pretrim,
       50 samples at every corner
     - trimmed 0.42 dB at worst over 250 samples, pre-trim up to 0.78 dB (extraction run)
   * - R2. Balance equation left out the C_C divider
     - k about 0.89 made the die read +1 dB at c_nom
     - high
     - R_CS sized with the simulated k; C_C 15.3 pF
     - ``benches/ac.sp`` prints k_div and each path's gain
     - k_div 0.91 to 0.93 over the corners (extraction run)
   * - R3. CS input capacitance broke the divider or S11
     - C_in 2 to 3.5 pF uncascoded
     - high
     - cascoded CS, W = 700 um at 8 mA; gate wiring on met3 (design notes 25)
     - ``benches/sparam.sp`` (row s11, cin_915_pf)
     - S11 -8.03 dB at worst, ss_hot (extraction run)
   * - R4. CS replica did not set the CS current
     - uncascoded 1:N replica, CS 20 to 75 % heavy
     - high
     - cascoded replica of the CS's own 3.5 um fingers, 1:40 (design notes 22)
     - ``benches/biasdc.sp`` (``make review``, schematic: it probes the core's devices)
     - I_CS/(40·I_rep) 1.005 to 1.011 (design run, schematic)
   * - R5. Followers below the load's on-level at ss_cold
     - outputs 0.4 to 0.5 V against 0.7 V needed
     - high
     - AC-coupled native followers, gates at VDD - 0.4 V
     - row load_on; ``benches/ac.sp`` withholds the gain under 100 mV
     - load_on 299 mV at worst, ss_cold (extraction run)
   * - R6. CG replica feed leg without headroom at ss_cold
     - vgcg 1.37 V left 0.25 V for two PMOS
     - medium
     - lvt CG at low Vov, R_SRC 350 ohm
     - ``benches/biasdc.sp`` at ss_cold; planted fault cg_replica_source (row s11)
     - vgcg 1.23 V at ss_cold (design run, schematic); the CG current still moves 5 to 10 % with VDD
   * - R7. Power-down left the mirror leg conducting
     - 25 to 100 uA at ff_hot
     - high
     - an EN switch in every leg on the IREF diode's gate
     - ``benches/pd.sp`` (row pd_current, and pd_current_corners at every corner); planted fault
       fsp_pulldown_enable
     - 0.089 uA at ff_hot, under 0.013 uA at the other corners; the planted fault gave 5.97 to 18.2 uA and was caught (extraction run)
   * - R8. Fast-start ended before RFIN settled
     - a 0.2 to 0.3 V kick on the CS gate
     - high
     - fast-start timed by an IREF current into a MIM
     - ``benches/wakeup.sp`` (rows wakeup, function_tt, function); its measure's tests in
       ``benches/tests/measure.test``
     - t_wake 69.9 ns at worst, ss_hot; function 17.3 dB at worst (extraction run)
   * - R9. Equal drain capacitance contradicted the phase condition
     - 200 fF on each drain gave 169 deg
     - high
     - equal time constants: an 80 fF pad on outcs (design notes 26)
     - row drain_time_constants (tt); rows phase
     - tau_diff -2.4 ps at tt; phase 179.2 to 181.9 deg over 250 samples (extraction run)
   * - R10. Contact and wiring resistance the size of Rdeg
     - 150 ohm of contacts on a 30 ohm unit; 1 ohm of strap is -0.5 dB
     - high
     - 47 contacts a head, counted through r; strap within 0.23 ohm from unit to unit
     - ``benches/rdeg.sp`` (row unit_resistance); the layout script's src_strap figures
     - R_unit 0.016 % from the schematic array's at tt (extraction run)
   * - R11. Noise budget undercounted three terms
     - NF near 3.4 dB at tt against the 3.5 dB stretch
     - medium
     - budget restated; the noise bench ranks every device group
     - ``benches/noise.sp`` with ``benches/noise_post.tcl``; the ranking's tests in
       ``benches/tests/noise_post.test``
     - the ranking adds up on the extraction (extraction run, noise bench's own check)
   * - R12. Three core devices not drawable as drawn in the schematic
     - MIM over 30 um, high_po at 1 um
     - high
     - C_C 10 units and C_F 2 units of at most 27.5 um; R_B and R_G as res_high_po_0p69
     - LVS in ``signoff/osabalna_core.toml``; planted fault trim0_gate_on_trim1 (a trim switch
       gate on the wrong bus)
     - LVS clean (core configuration, CI run)
   * - R13. Capacitance-only extraction drops the poly heads
     - an extracted unit 20 % low
     - high
     - ``layout/annotate.tcl`` adds r from the drawn contact counts (design notes 28)
     - row unit_resistance (rdeg on the extraction against the schematic array, within 2 %)
     - unit_resistance 0.016 % at tt (extraction run)
   * - R14. Locked trim rows ran their samples at tt only
     - 0.79 dB at worst over 250 samples on the first cut
     - high
     - the lock runs the 50 samples at every corner
     - rows imbalance_trimmed, phase, imbalance_pretrim
     - 250 samples run: trimmed 0.42 dB, phase 179.2 to 181.9 deg at worst (extraction run)
   * - R15. No row for the whole circuit's main function
     - nothing judged the circuit woken by EN in transient
     - high
     - rows function_tt and function
     - ``benches/wakeup.sp`` gain_final_db
     - function 17.3 dB at worst, ff_hot; function_tt 18.8 dB (extraction run)
   * - R16. 440 um of wire on the phase-critical drain
     - phase 172 to 177 deg
     - high
     - each follower beside its own drain: outcg wire 10 um, outcs 33 um
     - rows phase; tau_cg_ps and tau_cs_ps of ``benches/ac.sp``
     - phase 179.2 to 181.9 deg over 250 samples (extraction run)
   * - R17. CS gate resistance invisible, 0.5 dB of NF
     - 18 ohm on the CS gate, NF 4.41 to 5.08 dB at ff_hot
     - high
     - fingers contacted at both ends; gate resistors added to the extraction
     - rows nf_915 and nf_915_typical on the annotated extraction
     - CS gate 0.95 ohm, CG 8.0 ohm (make layout); NF 4.38 dB at ff_hot, 3.56 dB at tt, so the 3.5 dB stretch is missed (extraction run)
   * - R18. netgen might refuse r on a resistor the layout lacks
     - a property on one side only
     - low
     - none needed: LVS compares w and l and ignores r
     - LVS of the core
     - LVS clean with r in the schematic
   * - R19. The model's comparison could not fail
     - a fit from the whole circuit's outputs
     - high
     - every gain parameter from block decks on the carved core with their own bias (input port,
       each drain with a fixed stand-in load, the followers from a resistor, the CS against code,
       the drains waking); compression fitted over seven powers, IIP3 read from a two-tone run
     - row model_gain at every corner; planted fault trim3_tied_high (the top's trim3 on VDD,
       seen only by the whole macro); ``model/tests``
     - gain error 0.0104 dB at worst, ss_hot, against 0.5 dB; the planted fault gave 0.57 to 0.70 dB at the five corners and was caught (extraction run)
   * - R20. Noise margin at ff_hot smaller than extraction costs
     - NF 4.41 dB at ff_hot on the schematic
     - high
     - higher R_CG and R_CS, C_C 15.3 pF, vcas restored (design notes 20, 21, 25)
     - row nf_915
     - 4.08 dB at ff_hot on the schematic (schematic run), 4.38 dB on the extraction (extraction run)
   * - Second review, case 1. The trim bench re-trimmed at each supply and temperature
     - a real die is trimmed once
     - high
     - the search runs at 1.8 V and 27 C and the code is frozen; the bench now reads signoff's
       start-up file like every deck (design notes 23)
     - ``trim/bench.tcl``; rows imbalance_trimmed and phase
     - trimmed 0.42 dB at worst over 250 samples (extraction run)
   * - Second review, case 2. Nothing failed when the outputs could not turn the mixer on
     - lvt follower 4 mV under the load's threshold at ss_cold
     - high
     - native followers; the ac bench withholds its gain under 100 mV
     - row load_on
     - load_on 299 mV at worst, ss_cold (extraction run)
   * - R21. The CS gate's feed from C_C carried about 4 ohm that no netlist had
     - NF at ff_hot 4.384 to 4.538 dB with 4 ohm added; 4.631 dB with the follower feeds and the RFIN strap
     - high
     - C_C's plates join the CS gate plate on one metal; via arrays of at least 3 x 3 cuts on rfin, gcs and the C_F feeds; each series piece printed by the layout script and carried by ``layout/annotate.tcl``
     - row nf_915 on the annotated extraction; ``layout/tests/annotate.test``
     - CS gate 1.243 ohm from C_C's plates, C_F feeds 0.659 ohm, C_X feeds 0.782 ohm and the RFIN strap 0.565 ohm, all annotated (make layout); NF 4.156 dB at worst, ff_hot, over the window, inside the design's own 4.3 dB (CI run of ead9be1)
   * - R22. The poly heads stood still while the kit's contact resistance moves
     - S11 at ss_hot -8.028 to -7.984 dB with heads that follow sw_rcp1
     - high
     - every head written r={2*sw_rcp1/N}, in spice/ and in the annotation
     - row s11 at ss_hot; row unit_resistance; ``layout/tests/annotate.test``
     - heads on sw_rcp1 everywhere; S11 -8.640 dB at worst, ss_hot, over the window; unit_resistance 0.164 % (CI run of ead9be1)
   * - R23. Gain, NF and S11 were judged at the nominal code only
     - S11 at ss_hot -7.980 dB at code 6, a code its dies take
     - high
     - the ac, noise and sparam benches print the worst over the corner's code window; a row holds the trim bench's code inside it
     - rows gain_915, nf_915, s11 and code_window
     - each corner's worst over its window; code_window met, every die inside its window, margin 0 at worst (CI run of ead9be1)
   * - R24. The crossings missed NF and S11, and the attempts were bias only
     - NF 4.69 dB at ss_low_hot, 4.52 dB at ff_hot_low_supply; S11 -7.58 dB at ff_high_hot
     - high
     - input capacitance and output-stage noise budgets; the crossings as rows of ``signoff/crossings.toml``, run by CI
     - rows of ``signoff/crossings.toml``; design notes on the attempts
     - met: crossing_gain 20.84 dB, crossing_nf 4.469 dB at ss_low_hot_1v62, crossing_s11 -8.415 dB at ff_high_hot_1v62 (CI run of ead9be1), after the CG's cascode, the cross-driven sinks and c_nom 6 with R_CG and R_CS longer (design notes 57 to 65 and 71); the output stage's share at ss_low_hot_1v62 is 0.231 against 0.20, in ``signoff/pending``
   * - R25. The model's IIP3 was 4.5 dB optimistic
     - a cubic term of the wrong sign: +10.08 dBm at tt against +5.7 dBm from the transistors
     - medium
     - the cubic term from a low-power two-tone run of the transistors; a row on the model's IIP3 against theirs
     - not built yet: it comes with the model's refit on the whole macro
     - open: not built yet
   * - R26. The model's one comparison could not see swapped paths or a dead trim
     - model_gain compares the differential gain at c_nom only
     - medium
     - OUTP and OUTN compared apart at codes 0, c_nom and 15, with a row on the worst error
     - not built yet: it comes with the model's refit on the whole macro
     - open: not built yet
   * - R27. 59 % of the core held no part, and the outputs left 562 um apart
     - 45,400 of 110,200 um2 used; OUTN ran 72 um over the array
     - medium
     - the compact floorplan when the whole macro is drawn
     - not built yet: the macro's area figure
     - open: not built yet
   * - R28. Supply pins and straps were unmodelled
     - R_CS tapped the VDD strap 438 um from a 10 um pin (2.7 ohm)
     - low
     - pins along the straps, a via field at the array's return, the supply network in the annotation
     - rows on the annotated extraction; ``layout/tests/annotate.test``
     - pins along both straps; the array's return 0.002 ohm through a field under the whole row; taps 0.012 and 0.047 ohm annotated (make layout)
   * - R29. Every extracted MIM read about 4.5 % high
     - the met4-over-met3 overlap inside capm counted beside each MIM
     - low
     - the overlap taken out in the annotation; the outcs pad sized again
     - row drain_time_constants; ``layout/tests/annotate.test``
     - 635.5 fF out beside C_C, 125.3 fF beside each C_F, 33.6 fF beside each C_X; outcs pad 10.2 um; drain_time_constants -1.25 ps at worst over the tt window (CI run of ead9be1)
   * - R30. CI took 36 min against the 30 it aims at
     - spec checks 1903 s, of which 250 trim samples about 15 min and the wake-up bench about 10 min a corner
     - medium
     - a CPU budget a bench, met where the figure's accuracy allows; the wake-up bench's own time limit
     - the CI run's time on a clean clone
     - the CI run of ead9be1 on a clean clone took 29 min 45 s on 8 cores, the crossings configuration included, inside the 30 minutes with 15 s to spare; the bench times of design notes 55 were not measured again
   * - R31. One pending row claimed a tool fault that was not one
     - signoff labels a row schematic when any cell in its deck has no layout
     - low
     - netlist_label says so without 'tool:'; it goes when the whole macro is drawn
     - ``signoff/pending``
     - fixed: the row states the cause; open until the macro is drawn
   * - R32. One code window for the whole macro was wrong
     - fast dies chose codes 5 to 8, the crossings' nominal dies 11 and 2
     - high
     - a window for each pairing of process and passives, stated in ``spice/lna_degen.spice``; the trim range checked at each pairing
     - row code_window; ``benches/codesweep.sp``
     - a window for each pairing (design notes 71); every die of the 50 at each pairing trims in range; each output now carries both drains, so the 16 codes span 0.58 to 0.88 dB at the outputs and 0.4 dB at each end cannot hold: 0.067 dB above the worst die at ff with high passives, in ``signoff/pending`` (design notes 72)
   * - R33. C_C over the CS would add back input capacitance
     - over met1 about +170 fF at RFIN
     - medium
     - C_C over bare field, or over decoupling with nothing on met1 or met2 under its plate
     - not built yet: row s11 on the macro's extraction
     - holds today: C_C stands over bare field in the core
   * - R34. The power-down and bias schematics had no junction areas
     - the fast-start switches on gcs about 35 to 40 fF short
     - medium
     - junction geometry and wire-load estimates in ``spice/lna_bias.spice`` and ``spice/lna_pd.spice``; drawable res_high_po widths
     - rows s11 and nf_915
     - junctions and wire loads in both blocks, drawable widths, fast-start switches 20 um each (design notes 45, 46); S11 -8.640 dB at ss_hot, NF 4.156 dB at ff_hot (CI run of ead9be1)
   * - R35. The crossings missed the worst point of the range for S11
     - ff, high passives, 85 C, 1.62 V run nowhere, about -7.5 dB
     - high
     - ``make crossings`` runs ac, noise and sparam at all 16 combinations; the worst become the corners of ``signoff/crossings.toml``
     - rows of ``signoff/crossings.toml``
     - 16 ends run by ``make crossings``; the five worst are the corners of ``signoff/crossings.toml``, run by CI, all met (design notes 71)
   * - R36. Planted circuit faults would stop reaching the simulated netlist once the macro is drawn
     - a patched schematic of a drawn block changes no simulated device
     - medium
     - each circuit fault patches the schematic and the drawing alike, with a build that redraws
     - not built yet: the faults of the drawn macro
     - holds today: lna_bias and lna_pd are still schematics, so their faults reach the netlist
   * - R37. The macro's extraction would make CI 1.6 times longer
     - about 1,210 MOS instances against 750
     - medium
     - a CPU budget a bench, measured again on the macro's netlist
     - the CI run's time
     - open until the macro is drawn
   * - R38. Wake-up figures named no trim code
     - trimmed ss_hot dies at higher codes wake later
     - low
     - documents state c_nom = 6 and the amplitude measure
     - row wakeup, ``benches/wakeup.sp`` at c_nom = 6
     - documents only; no higher code is run
