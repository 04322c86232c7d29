# osabalna: design notes

One entry a failure met while designing: what was seen, the cause, the fix, and the run that
showed the fix. "Design run" means a plain ngspice run of the project's bench deck at one corner
on the kit's models (the same header signoff writes), with the core as it then stood; where the
bias block was still the ideal-current stand-in, the entry says so. From entry 20 on, a run is
`signoff sim signoff/osabalna.toml BENCH --corner C --samples 0` (add `--schematic` for the
schematic; without it the drawn core's annotated extraction is simulated once it exists).
Figures of the current design are in the README, from the signoff run it names.

## Core and benches

### 1. The CG stage had no gain: its gate was not AC ground
- Seen: ac bench, tt, first cut: CG path gain 0.0 dB (OUTP over RFIN), gain 12.1 dB.
- Cause: vgcg came from the replica's diode alone (about 770 ohm); the CG gate followed its source
  through Cgs and the stage worked as a follower.
- Fix: vgcg carries a bypass capacitor in lna_bias (a common gate needs its gate at AC ground).
- Run: the same design run with 20 pF on vgcg: CG path 10.8 dB, gain 16.3 dB.

### 2. The source resistor's noise temperature was 317 K, not 290 K
- Seen: with `RS s a 50 temp=16.85`, the noise figure read 3.45 dB at tt; the same circuit with the
  source resistor at 290 K reads 3.66 dB. A lone 50 ohm resistor with `temp=16.85` gave an
  input noise of 9.356e-10 V/rtHz, which is 4kT·50 at 317 K.
- Cause: ngspice 45 reads a resistor's instance `temp` as an offset from TNOM (27 C): the
  resistor sat at 16.85 + 27 C. With `.options tnom=50` the same line gave 313 K = -10.15 + 50 +
  273.15 for `temp=-10.15`, which confirms the offset.
- Fix: the benches write `RS s a 50 temp=-10.15` (290 K at the default TNOM), and the noise bench
  computes the resistor's simulated temperature from its own share of the output noise and
  withholds the noise figure when it is not 290 K within 0.05 K. The trim bench (AC only) is not
  affected: a resistor's temperature does not change its AC response.
- Run: design run, lone resistor, `temp=-10.15` at -40, 27 and 85 C: 8.9486e-10 V/rtHz =
  4kT·50 at 290.0 K each time.

### 3. The followers sat below the load's on-level at ss_cold
- Seen: ac bench, ss_cold, lvt follower W = 80 um with its gate at VDD (1.62 V): outputs at
  0.787 V, the load switches' threshold 0.79 V there, load_vov_mv = -4; the gain figure was
  withheld, as the bench now does.
- Cause: the load nfet_01v8 has a threshold of 0.79 V at ss, -40 C; the follower needs 0.83 V of
  Vgs at 1.2 mA with its source 0.8 V above the body. An lvt follower with its body tied to its
  source (deep n-well) reached 0.863 V, 73 mV over the threshold: still short.
- Fix: native followers (nfet_03v3_nvt, threshold near 0 V), their gates biased at VDD - 0.4 V
  (vgsf, from lna_bias) so that they keep 0.4 V of Vds at ff_hot. The ac bench prints the margin
  of each output and withholds the gain figure under 100 mV; the project's row load_on judges
  the margin at every corner.
- Run: design run, ss_cold: outputs 1.10 V, load_vov_mv = 310.

### 4. The noise figure missed 4.5 dB at ff_hot
- Seen: noise bench, ff_hot, with the source at 290 K (note 2): 4.64 dB; the contributors were the
  CS channel 0.56, R_CG 0.30, the two followers 0.33, their sinks 0.14, R_SRC 0.17, the CG's
  residual 0.15 (terms of the noise factor).
- Cause: at 85 C every device's noise is 1.23 times that of the 290 K source and gm is lower; the
  followers and sinks took 0.47 against the 0.12 budgeted, because the gain ahead of them (about
  5 at each drain) was set by the CS stage's headroom at 1.62 V.
- Fix, in three steps: the sinks at L = 2 um (gm/Id about 2.5, from L = 0.5 um); the followers'
  current from 1.2 to 1.6 mA each with four native devices (the current spent there bought more
  than the same current in the CS stage); R_CG from 300 to 360 ohm and R_CS to 94 ohm, using the
  CS stage's headroom at ss_cold to the cascode's 0.5 V of Vds.
- Tried and dropped: (a) a tapped R_CG feeding the P follower from a fraction of the drain: the
  upper resistor's noise is not divided down with the signal and its term grew to 0.31; (b) the CS
  at W = 1000 um with C_C raised: RFIN capacitance 2.03 pF, S11 -9.5 dB, no gain in noise;
  (c) C_F of 1.5 pF: 0.4 dB less gain and 0.1 dB more noise figure.
- Run: design run (bias stand-in), ff_hot: 4.29 dB; tt 3.45 dB. With the transistor bias and the
  balance at c_nom restored (R_CS 89 ohm), the signoff run named in the README reads 4.41 dB at
  ff_hot: its MOS bypass capacitors cost about 0.25 dB of gain against ideal grounds, and the
  balanced CS path cancels the CG's noise less well than the CS-heavy balance before it (-0.47 dB
  of imbalance read 4.31 dB). The margin to 4.5 dB is thin ahead of extraction.

### 5. Vgcg reached 1.55 V at ss_cold
- Seen: with the CG at W = 80 um, 1.5 mA and R_SRC = 400 ohm, vgcg was 1.36 V at tt and 1.55 V at
  ss_cold (res high lifts RFIN to 0.69 V): the replica's feed leg would keep 70 mV.
- Cause: RFIN's DC level plus the lvt's Vgs with 0.6 V of body bias.
- Fix: the CG at W = 160 um and 1.25 mA (Vov about 0.08 V) with R_SRC = 350 ohm: RFIN at 0.44 V
  and vgcg at 1.21 V at ss_cold. R_SRC is under the 400 ohm budgeted: its noise term is 0.14, not 0.125.
- Run: design run, ss_cold: v(rfin) = 0.440 V, vgcg = 1.208 V.

### 6. The trim steps were 0.75 dB and the range lopsided
- Seen: codesweep bench, all corners, with n0 = 5, R_unit = 27.7 ohm, c_nom = 5: the step from
  code 0 to 1 was 0.71 to 0.79 dB, the range +2.5 dB below c_nom and -1.6 dB above.
- Cause: the CS current follows Rdeg (its gate is held by the replica), so the CS gain moves
  about 1.65 times as much as Gm alone; with only 5 base units the first steps are large.
- Fix: n0 = 8, R_unit = 33 ohm, c_nom = 4 (Rdeg at c_nom unchanged at 2.75 ohm).
- Run: codesweep bench, tt (`signoff sim signoff/osabalna.toml codesweep --corner tt`): code 0
  +1.28 dB, code 15 -1.61 dB about c_nom, largest step 0.42 dB.

### 7. Capacitor sizes were written at 1 fF/um^2
- Seen: the trim helper's run printed C_C at 12.2 pF for 78 x 78 um, not the 6 pF its comment
  gave; C_F at 38.7 um square is 3 pF, not 1 pF.
- Cause: cap_mim_m3_1 is about 2 fF/um^2 in this kit.
- Fix: the comments give the simulated values; the sizes stay (k = 0.93 with 12 pF; C_F of 3 pF
  against the native follower's gate, note 4).

### 8. The CG leaks 0.67 uA in power-down at ff_hot
- Seen: pd bench, ff_hot: i_pd_ua = 0.679, of which 0.672 uA in the CG (lvt, W = 160 um,
  L = 0.15 um, Vgs = 0); the bias legs carry 0.11 nA each.
- Cause: lvt subthreshold leakage at 85 C, fast corner, 1.98 V across R_CG, the CG and R_SRC.
- Tried: L = 0.18 um (and its replica): 0.031 uA, but the noise figure at ff_hot rose from 4.31 to
  4.42 dB and the phase moved 2 degrees (the larger drain capacitance).
- Kept: L = 0.15 um. The stretch row (1 uA) is met at 0.68 uA; the 0.5 uA budget is
  not. A power-down switch that lifts the CG's source or cuts R_CG would remove it; not built.
- Run: `signoff sim signoff/osabalna.toml pd --corner ff_hot`, both lengths.

## Bias, power-down and wake-up

### 9. MOS bypass capacitors wired drain to line
- Seen: ac bench, tt: CG path gain 3.2 dB.
- Cause: the gate and the drain of the MOS capacitors were swapped in the netlist: 0.1 pF on vgcg,
  not 4.7 pF.
- Fix: gate on the line; source, drain and body on VSS. A C-V check read 4.7 pF; CG path 12.8 dB.

### 10. An all-lvt PMOS mirror left its reference in triode at ff_hot
- Seen: biasdc bench, ff_hot: the reference's cascode and source device at -13 and -88 mV out of
  saturation; leg currents +16 to +27 %.
- Cause: a reference whose cascode drain is its own gate needs the source device's Vsg to exceed
  its Vds plus the cascode's Vdsat; the lvt threshold is 0.27 V at ff_hot.
- Fix: standard-Vt source devices under lvt cascodes, the cascode bias from its own leg.
- Run: biasdc bench, ff_hot: leg currents within 2 %.

### 11. Leg currents moved 6 to 10 % over the supply range
- Cause: source devices at the edge of triode, L = 0.35 um cascodes, L = 2 um NMOS copies.
- Fix: source devices at Vds about 0.17 V, NMOS copies at L = 4 um.
- Run: biasdc bench, every corner: the legs move 1.0 to 3.8 % from 1.62 to 1.98 V. The CG itself
  moves 5.5 to 9.5 % (its drain sits at VDD - I·R_CG, which a diode replica does not copy).

### 12. A standard nfet fast-start switch was nearly off at ss_cold
- Seen: wakeup bench, ss_cold: gcs lagged vbcs by 40 to 100 mV; t_wake 325 ns.
- Cause: 1.62 V on its gate with its source at 0.88 V left about 0.1 V of overdrive.
- Fix: an lvt pair, 100 um each half (210 ohm at ss_cold).
- Run: wakeup bench, ss_cold: 83 ns.

### 13. The fast-start's end dipped the output by 1.2 to 2.1 dB for one cycle
- Seen: wakeup bench, tt: t_wake 143 ns, set by one cycle after the fast-start ended.
- Cause: fast logic edges coupled 0.7 mV onto gcs and RFIN through the switches' overlap, against
  3 mV of signal at RFIN at -40 dBm.
- Fix: long, weak driver stages after the detector (the switch gates move over 10 to 30 ns).
- Run: wakeup bench, tt: dip under 0.35 dB, t_wake 68 ns.

### 14. Power-down logic leaked 0.2 uA
- Seen: pd bench, ff_hot: 0.91 uA.
- Cause: pfet_01v8 at L = 0.15 um leaks about 40 nA/um at ff_hot with Vgs = 0.
- Fix: logic PMOS at L >= 0.5 um (about 0.1 nA each). Run: pd bench, ff_hot: 0.68 uA (note 8).

### 15. A native follower on vcas moved the CS drain with its own Vgs
- Seen: biasdc bench: the CS drain at 0.25 to 0.49 V over corners.
- Fix: vcas from a diode at the cascode's density over a high_po resistor, 100 uA: 0.26 to 0.40 V.

### 16. The interim bias stand-in oscillated in transient
- Seen: p1db bench on the ideal-current stand-in: the transient's small-signal gain 3.5 to 4.6 dB
  under the AC gain; vbcs swung 0.2 to 0.98 V within 4 ns with no input.
- Cause: the stand-in's controlled-source loop had no capacitance at its node.
- Fix: the stand-in is gone (transistor bias); the p1db bench now checks its transient gain
  against an AC run within 0.1 dB and withholds its figure otherwise.
- Run: p1db bench, ss_cold, transistor bias: the check passes.

## Bench pitfalls (the benches, not the circuit)

### 17. Settling of the P1dB transient was set by the CS gate, not the DC block
- Seen: 40 ns of settling read the gain 0.2 dB low at -6 dBm.
- Cause: the slowest node the signal moves is the CS gate through R_B (about 250 ns), not the
  10 ns DC block.
- Fix: 251 ns of settling; against 3 us runs the gain near P1dB reads at most 0.03 dB low.

### 18. The pd bench read -0.35 uA
- Cause: the supply's branch current rings from point to point under trapezoidal integration, and
  a mean of resampled points was wrong.
- Fix: means from the running integral over the simulator's own points (0.679 uA at ff_hot,
  matching a direct average).

### 19. Ngspice control-language traps met
- `>` and `<` inside `let` are output redirection: comparisons use `gt` and `lt`.
- Vectors made by `let` vanish when the next analysis starts: values carried across analyses go
  in `set` variables.
- In pipe mode ngspice echoes each command after its prompt: the trim bench matches its end mark
  only as a whole line.
- Tcl's `string is double` takes NaN, Inf, hex and padded spaces: the tester-record parser uses
  an explicit decimal pattern and a finiteness check.
- Some kit expressions read `temper` when the deck is read: the trim bench runs the tester's
  condition (1.8 V, 27 C) and the corner's in separate ngspice runs, and checks in each that the
  condition took effect and that both runs drew the same mismatch.

## Noise margin, crossings and the drawn core

### 20. The noise margin at ff_hot was 0.09 dB before drawing
- Seen: noise, ff_hot, first cut: 4.41 dB (noise factor 2.76: CS channel 0.57, R_CG 0.26,
  R_SRC 0.19, the CG's residual 0.18). Extraction was expected to cost 0.2 to 0.3 dB.
- Cause: the gain ahead of the followers (R_CG 360 ohm, R_CS 89 ohm) was low, so R_CG, R_CS and
  the followers weighed heavily. Raising both loads is limited by the CS stack's headroom at
  ss_hot and by the CG's input resistance at the hot corners.
- Attempts, schematic, noise at ff_hot, R_CS rebalanced each time:

  | attempt | NF ff_hot | stopped by |
  |---|---|---|
  | R_CG L = 51 um, R_CS L = 64 um | 4.22 dB | CS 0.55 dB heavy at tt |
  | R_CG 57 um, R_CS 67.3 um | 4.14 dB | cascode 39 mV out of triode at ss_hot, P1dB -15.0 dBm |
  | R_CG 57 um, R_CS 63.8 um, vcas 0.1 V lower | 4.20 dB | S11 at ss_hot (found later, entry 21) |
  | R_CG 65 um, R_CS 73.2 um | 4.10 dB | cascode 40 mV at ss_hot, P1dB -16.6 dBm |
  | CG W = 240 um at 1.0 mA, R_SRC 440 ohm | 4.12 dB | Rin 67 ohm at ss_hot, S11 -8.10 dB, phase 176.8 deg |
  | C_C 15.3 pF (k 0.93 to 0.94) | -0.04 dB | kept |
  | R_CG 56 um, R_CS 61.5 um, vcas restored | 4.11 dB | kept for drawing; S11 on the extraction (entry 25) |

- Kept for drawing: R_CG 468 ohm, R_CS 102 ohm, C_C 15.3 pF, vcas at Vgs + 0.3 V, power 24.0 mW
  at tt. After drawing, S11 pulled R_CG back to 412 ohm (entry 25).

### 21. A lower vcas cost 0.8 dB of S11 and 0.15 dB of NF
- Seen: with the vcas resistor at 2.2 kohm (CS drain 0.17 to 0.25 V), S11 at ss_hot was -8.28 dB
  and NF at ff_hot 4.19 dB; with it back at 3.45 kohm, -9.08 dB and 4.04 dB at the same loads.
- Cause: the CS sat near triode (105 mV out of it at ff_cold), which raised its input
  capacitance and lowered its gm.
- Fix: 3 kohm, which splits the stack's headroom between the CS and the cascode (about 170 mV
  each at ss_hot).

### 22. The replicas no longer copied the drawn CS and CG
- Seen: power at tt fell from 24.0 to 22.0 mW on the schematic when the CS went to 200 fingers of
  3.5 um; the CS drew 6.9 mA on the extraction.
- Cause: the CS replica was one 8.75 um finger and the CG replica two 10 um fingers; narrow
  fingers have another threshold, so the 80:1 ratio no longer held.
- Fix: the CS replica is five of the CS's own 3.5 um fingers at 200 uA (1:40, its cascode and
  array unit scaled with it), the CG replica four of the CG's 5 um fingers.
- Run: biasdc, `--schematic`, tt, ss_hot, ff_cold: I_CS/(40·I_rep) 1.005 to 1.011,
  I_CG/(8·I_rep) 0.975 to 1.017; power 23.98 mW at tt on the extraction.

### 23. The trim bench read the kit's models in another mode than every deck
- Seen: at tt the trim bench's pre-trim imbalance was +0.36 dB, the ac bench's -0.01 dB, on the
  same netlist at the same code.
- Cause: the bench started ngspice with `-n`, which skips signoff's start-up file and with it
  `set ngbehavior=hsa`; in that mode the CS path reads 0.3 to 0.4 dB apart (schematic and
  extraction alike).
- Fix: the bench starts ngspice without `-n` and fails if SPICE_USERINIT_DIR holds no start-up
  file. Run: trim and ac, tt: -0.0113 dB both.
- The same mode difference had made the trimmed imbalance at ff_cold look out of reach: 1.21 dB
  over 50 samples (9 outside 1 dB) with the bench's old mode; 0.13 dB with the decks' mode on the
  extraction (`--samples 50`). Three circuit attempts made in the old mode are not kept: vcas
  raised (drift -0.90 dB), CG current +12 % (-1.00 dB), CG replica resistor in high_po (-1.01 dB).

### 24. Crossings of the ranges
- `make crossings` runs ac, noise, sparam, p1db, wakeup, pd, biasdc and trim at six crossings
  (signoff/crossings.toml): ss with res and cap low at -40 and 85 C, ff with res and cap high at
  -40 and 85 C, ff at 85 C and 1.62 V, ss at -40 C and 1.98 V, each at its nominal sample.
- Run: `make -k -j4 crossings` on the annotated extraction of the circuit and layout of commit
  1b594fc, before the CS gate's met4 of entry 31; biasdc on the schematic. The trim figures are
  the search's at the nominal sample, without mismatch.

| crossing | gain dB | NF dB | S11 dB | IP1dB dBm | t_wake ns | trimmed dB | phase deg | code | I_pd uA |
|---|---|---|---|---|---|---|---|---|---|
| ss_low_cold | 18.43 | 3.07 | -9.22 | -8.3 | 66 | 0.15 | 179.3 | 11 | 0.002 |
| ss_low_hot | 17.20 | **4.69** | -8.89 | -9.9 | 73 | 0.17 | 178.7 | 11 | 0.012 |
| ff_high_cold | 20.12 | 2.56 | **-7.98** | -7.7 | 58 | 0.12 | 182.3 | 2 | 0.003 |
| ff_high_hot | 18.84 | 3.92 | **-7.59** | -9.2 | 63 | 0.00 | 182.2 | 2 | 0.089 |
| ff_hot_low_supply | 16.81 | **4.52** | -8.37 | -11.4 | 70 | 0.01 | 179.7 | 6 | 0.059 |
| ss_cold_high_supply | 20.52 | 2.66 | -8.51 | -7.4 | 64 | 0.29 | 181.4 | 4 | 0.002 |

- Misses, in bold: NF over 4.5 dB where the supply is low and the die hot, and S11 over -8 dB
  where fast transistors meet high resistors (Rin 51 ohm at -40 C, 61 ohm at 85 C). The noise
  miss is not traced to its devices yet. Neither is mended; both stand in signoff/pending with
  these figures.
- biasdc at ss_low_hot: the vbsf mirror's PMOS sits 15 mV inside triode at the low reference
  (margin_mp_vbsf_mv_lo -15.1 mV); the follower bias and the gain still hold there. At
  ss_low_cold the same margin is 5.5 mV.

### 25. On the extraction, S11 missed at four corners
- Seen: sparam on the first extraction: -7.43 dB at ss_hot, -7.90 at tt and ff_hot, -7.84 at
  ss_cold; RFIN carried 2.63 pF at tt against 2.26 pF on the schematic.
- Cause: the CS gate's wiring. gcs carried 242 fF to vss (107 fF of it the C_C bottom plates over
  the substrate), 138 fF to src and 67 fF to dcs; C_C passes most of it to RFIN.
- Fix, in two steps: the CS stage's gate distribution moved to a met3 plate over a flat met1 source
  plane, with small stacked gate pads (gcs to vss, src and dcs 280 to 184 fF inside the cell,
  S11 +0.3 dB); then R_CG from 468 to 412 ohm (L 56 to 49 um) and R_CS from 102 to 93 ohm, which
  lowers Rin at the hot corners (ss_hot 60.8 to 59.3 ohm).
- Run: sparam on the extraction, every corner: -8.04 dB at worst (ss_hot), -8.52 dB at tt. NF at
  ff_hot on the extraction rose from 4.31 to 4.38 dB.
- This left the CS gate at 1.01 ohm from C_C (poly and contacts 0.83 ohm); entry 31 brings it
  under 1 ohm.

### 26. The followers' gate capacitance moved the phase
- Seen: ac on the first extraction, tt: tau_cg 90 ps, tau_cs 85 ps against 63 and 67 ps on the
  schematic; phase 178.4 to 177.4 deg over the corners.
- Cause: each follower's gate carries about 65 fF to vss and vdd (C_F's bottom plate, R_G and
  the gate wiring), which its drain sees through C_F; R_CG is 4.4 times R_CS, so the same
  capacitance on both drains lags the CG path more.
- Fix: a 6 x 6 um MIM (80 fF) from outcs to vdd beside the N follower.
- Run: ac on the extraction: tau_diff -2.4 ps at tt, phase 179.5 to 181.6 deg over the corners.

### 27. The noise ranking failed on the extraction
- Seen: noise, first extraction: "the terms add to 1.2478 but noise_factor - 1 is 1.2886".
- Cause: the annotation's plain resistors (gate and strap resistors) have no subcircuit path, and
  the extraction lists every finger as its own device.
- Fix: benches/noise_post.tcl counts plain resistors and groups the extracted core's devices by
  model and gate net (resistors by model and width), reading the run's cells.spice.

### 28. Heads, gates and the strap were missing from the extraction
- Seen: the extraction gives res_generic_po with w and l only, and no gate or strap resistance.
- Fix: layout/annotate.tcl adds r = 2 x 152 ohm over each head's contacts (as the layout script
  printed them: 47, 17 and 88 contacts for the 16, 6 and 30 um widths), a gate resistor on gcs
  (1.01 ohm, 0.95 ohm after entry 31), vgcg (8.0 ohm), vcas (3.8 ohm) and each follower gate (5.2 ohm), and the src strap's
  common 0.15 ohm between the CS fingers and the array.
- Run: rdeg, tt: R_unit 33.05 ohm on the extraction against 33.04 ohm on the schematic array
  (r_unit_error_pct 0.02).

### 29. Signoff extract refuses a configuration whose extracted netlist is not built yet
- Seen: `signoff extract signoff/osabalna_core.toml osabalna_core` failed: "there is no file
  build/extracted/osabalna_core.annotated.spice".
- Fix: the key reads a variable, and `make layout` extracts with `-D annotated=`.

### 30. Layout rules met while drawing the parts
- Native implant spacing (hvntm.2): abutting follower rings left 0.66 um between implants; the
  pitch went from 7.66 to 7.76 um.
- Wide met2 spacing (met2.3b): bands over 3 um wide need 0.28 um; the gaps went to 0.3 um.
- MIM spacing (capm.11, capm.2b_a): a met3 island 0.3 um from a bottom plate; moved 1.25 um off.
- The MIM generator's arrays neither join the units' plates nor give a box covering both; the
  units are placed one by one and joined by drawn met3 and met4.
- Latch-up (Magic's 15 um tap rule): the array switches' tops were too far from the ring; a
  p-tap row runs between switches and resistors.
- Overlapping poly contacts merged in the GDS: the CS and cascode fingers are generated without
  gate contacts and contacted by the drawn poly straps at both ends.
- The CG's full-height source and drain met1 gave 30 fF from outcg to rfin; it now covers part of
  each strip (14 fF).
- A substrate ring's implant reached 0.125 um past the cell edge; rings sit 0.13 um inside.

### 31. The CS gate was 1.01 ohm from C_C
- Seen: `make layout` printed gate gcs ohm=1.010 against the 1 ohm aim: poly and contacts
  0.832 ohm, the met3 gate plate 0.173 ohm (99 x 8.8 um, fed at its left end), the feed 0.005.
- First try: met4 over the whole plate (0.926 ohm). The extraction gave gcs 10 fF more (3.8 to
  vss, 3.5 to src, 1.4 to the cascode's source, 1.0 to vcas) and S11 at ss_hot went from -8.037 to -8.012 dB;
  NF at ff_hot stayed at 4.386 dB.
- Fix: met4 over the fed half of the plate only, 1.5 um inside its long edges, drawn by the CS
  stage's own script beside the plate. The far half carries an eighth of the current, so half the
  met4 keeps most of the gain: 0.950 ohm.
- Run: with the met4 at 0.953 ohm, sparam at ss_hot on the extraction gave -8.029 dB (-8.037
  before) and noise at ff_hot 4.384 dB (4.385 before), design runs. As drawn now (0.950 ohm), the
  CI run of b5bf8f1: S11 -8.028 dB at ss_hot, NF 4.384 dB at ff_hot; the core configuration passed
  DRC and LVS.

### 32. Three bias attempts on the noise figure at the hot, low-supply crossings and at tt
- Seen: on the extraction NF is 4.69 dB at ss, 85 C, 1.62 V with res and cap low and 4.52 dB at
  ff, 85 C, 1.62 V (limit 4.5 dB), and 3.56 dB at tt against the 3.5 dB stretch. The noise
  ranking at ss_low_hot: CS channel 0.57, R_CG and R_SRC together 0.45, CG channel 0.26, the two
  followers 0.17 and 0.12, their sinks 0.11. Against ff_hot, every term grows a little: the gain
  ahead of the followers is lower at 1.62 V and with low resistors, and the CG's noise cancels less.
- Attempt 1, CS current up 5 % (its replica leg 64 to 67 fingers): 4.66 and 4.49 dB at the two
  crossings, 3.54 dB at tt, 24.71 mW at tt. Not kept: one crossing met by 0.01 dB, the other two
  misses stay, for 0.66 mW of the 0.95 mW of power margin.
- Attempt 2, CG current up 10 % (its replica leg 50 to 55 fingers): 4.66 and 4.49 dB, 3.54 dB at
  tt, but S11 at ss_hot went to -7.96 dB: the CG's larger gate area raised the input capacitance
  (2.43 to 2.49 pF at 915 MHz) more than its gm lowered Rin. Not kept.
- Attempt 3, vcas raised (its high_po resistor 17.5 um long, then 21, 25, 32 and 40 um): NF falls
  at every corner as the CS gets more Vds (tt 3.54, 3.52, 3.50, 3.47 dB; ss_low_hot 4.64, 4.61,
  4.57, 4.55 dB), but the cascode runs out of headroom. At 25 um the least cascode margin over
  Vdsat is -23 mV at ss_hot and 25 mV at ss_cold, 1.62 V (1 mV and 141 mV as drawn), under the
  50 mV the bias plan holds at ss_cold; at 32 um S11 at ss_hot is -8.010 dB and at 40 um -7.99
  dB. Not kept. The two combined (32 um and CS +5 %) gave 3.47 dB at tt and 4.53 dB at ss_low_hot
  with S11 at ss_hot at -7.997 dB.
- Result: the misses stay open. Within every margin the best is attempt 1, 4.66 dB at ss_low_hot
  and 3.54 dB at tt. With the cascode under its margin (vcas at 25 um) it is 4.61 and 3.52 dB, and
  only with S11 failing does it reach 4.53 and 3.47 dB. What is left is power: the CS and the
  followers carry the noise, and 24.05 of the 25 mW are spent.
- Runs: `signoff sim signoff/crossings.toml noise --corner C` and `signoff sim
  signoff/osabalna.toml noise|sparam|power --corner C` on the annotated extraction of ab29214 with
  each change in lna_bias, the cascode margins from `biasdc --schematic` at ss_hot and ss_cold.

### 33. Three bias attempts on S11 at the fast-transistor, high-resistor crossings
- Seen: S11 -7.58 dB at ff, 85 C, 1.98 V with res and cap high, -7.97 dB at -40 C; at 915 MHz
  Rin is 60.6 ohm and the input 2.56 pF. The worst point is at 1 GHz, where the capacitance
  dominates; Rin is set less by the CG's gm than by R_CG over the CG's output resistance.
- Attempt 1, CG current up 10 %: -7.55 dB (Rin 59.3 ohm, 2.61 pF); worse.
- Attempt 2, CS current up 5 %: -7.58 dB; no change.
- Attempt 3, vcas up or down (high_po 21 um and 14 um long): -7.59 and -7.57 dB; no lever.
- Result: the miss stays open at -7.58 dB. A fix needs the input capacitance down or the CG's
  output resistance up (a longer CG), both changes of the drawn core, which were not made.
- Runs: as entry 32, `signoff sim signoff/crossings.toml sparam --corner ff_high_hot`.

### 34. The swept noise of the datasheet's frequency plot lost the source's own term
- Seen: in a swept `.noise` ngspice kept no per-device vectors, so the 290 K check on the source
  resistor failed ("onoise_rs not available").
- Cause: the sweep had no points-per-summary argument.
- Fix: `1` as that argument. Run: plot_freq at tt gave nf_915_db 3.5625, equal to the noise row.

### 35. The wake-up and P1dB measures now live in files of their own
- Seen: the wake-up bench's cycle-by-cycle amplitude and the P1dB search had no test of their
  own; a slip in either would move a judged row unseen.
- Fix: benches/wakeup_measure.inc and benches/p1db_search.inc hold them, included by the benches
  and by synthetic decks in tests/cases/measure (a tone whose envelope steps at known cycles, a
  cubic whose 1 dB point is known). A cubic written with `^` read wrong: ngspice's B source takes
  x^3 of a negative x as |x|^3, so the test decks multiply.
- Run: `tclsh benches/tests/measure.test`, 13 cases; with the drift correction taken out of the
  wake-up measure the drift case fails. The wakeup bench at tt gave 61.2 ns, as before the move.

### 36. The model's block decks
- Seen: the CG drain gave no gain and the op failed ("singular matrix: check node outcs").
  Cause: outcg and outcs are internal to the carved core, so a deck's nets of those names were new
  nodes. Fix: the carved core brings both drains and the followers' cut inputs out as ports.
- Seen: the blocks composed to 18.741 dB against the macro's 18.782 dB at tt. Cause: both
  followers driven in phase put a common-mode signal on the shared vbsf and vgsf, which cancels in
  the macro. Fix: the followers and the output test currents are driven in antiphase; composed
  18.781 dB, gain error 0.0076 dB at tt.
- Seen: IIP3 moved 6.4 dB between -30 and -24 dBm a tone. Cause: the fitted limiter's third- and
  fifth-order terms cancel at those powers, and 60 ns of settling leaked the start into the bins.
  Fix: 150 ns of settling and a ladder down to -55 dBm, read where two neighbours agree within
  0.3 dB; 10.08 dBm at tt in the CI run of cd078aa.
- Seen: the compression fit took 60 s. Cause: Nelder-Mead crawled along a narrow valley. Fix:
  Levenberg-Marquardt from nine starts, 0.4 s.
- Seen: the stepped-power transient drifted 0.15 dB over 36 cycles at -6 dBm. Cause: the mean
  levels of RFIN and the CS gate move over tens of ns. Fix: the high steps settle longer. Its P1dB
  still reads -8.15 dBm against the p1db bench's -8.48 dBm at tt.
- Seen: the first tt run of the bench took 179 s. Fix: 16 samples a cycle, a 230 ns bias window,
  a 300 ns wake-up stand-in, shorter steps; 57 to 76 s a corner in the CI run of cd078aa.

### 37. A stretch row does not catch a planted fault
- Seen: a fault with fails = "spec:pd_current" gave "the check judged nothing".
- Cause: signoff does not judge stretch rows.
- Fix: the binding row pd_current_corners, the same 1 uA at every corner; the clean design gives
  0.089 uA at worst, the fault 5.97 to 18.2 uA (CI run of cd078aa).
- Also seen: `signoff run signoff/osabalna.toml --only faults` runs the whole spec on a clean copy
  first and ran out of signoff's 60 minutes; the full run reuses its own spec results (faults
  150 s in the CI run of cd078aa). Patches carry one line of context on device lines, so comment
  edits beside them do not break them.

## The honest netlist of the drawn core

Runs of this part: `signoff sim signoff/osabalna.toml BENCH --corner C --samples 0` on the
annotated extraction of the commit named. Where a step was measured apart from the next one
committed with it, the run gave the annotated netlist by `-D core_netlist=FILE`, and the entry
says what that file held.

| netlist | NF ff_hot (dB) | S11 ss_hot (dB) | S11 tt (dB) | tau_diff tt (ps) | phase tt (deg) | k tt | unit error tt (%) |
|---|---|---|---|---|---|---|---|
| e238eac, before | 4.384 | -8.028 | -8.511 | -2.37 | 180.49 | 0.921 | 0.016 |
| b9f1d5e, heads on sw_rcp1 | 4.368 | -7.991 | -8.514 | -2.37 | 180.50 | 0.921 | 0.022 |
| 5ff2f9e with Magic's MIM capacitance, series pieces | 4.457 | -8.040 | -8.574 | -1.60 | 180.84 | 0.912 | 0.022 |
| 5ff2f9e, MIM overlap out | 4.476 | -8.052 | -8.590 | -1.38 | 180.82 | 0.909 | |
| return through a centre field (not kept) | 4.499 | -8.063 | -8.606 | -1.45 | 180.84 | 0.909 | 12.29 |
| eb26d5d, return along the row | 4.477 | -8.052 | | -1.41 | 180.83 | 0.909 | 0.164 |
| 6097222, outcs pad 5.3 um, CG tap | 4.475 | -8.046 | -8.589 | +0.40 | 180.35 | 0.909 | 0.164 |

### 38. The poly heads stood still while the kit's contact resistance moves
- Seen: every res_generic_po head was written r = 2 x 152 ohm over its contacts, Magic's figure;
  the kit's poly contact is sw_rcp1, 145 ohm typical, 229 ohm with res high, 61 ohm with res low.
- Fix: r={2*sw_rcp1/N} for N contacts a head (17 for R_CG and R_SRC, 88 for R_CS, 47 for a unit)
  in lna_cg, lna_cs and lna_degen, and annotate.tcl writes the same expression. ngspice takes it on
  a subcircuit instance (a DC probe of the kit's model: R_CG 414, 485 and 354 ohm at res typical,
  high and low; R_CS 93, 109 and 80 ohm; a unit's resistor 25.2, 31.7 and 19.2 ohm), and netgen
  passes LVS and the extraction check with the braces (`signoff run signoff/osabalna_core.toml
  --only drc,lvs,pex`). The comments of lna_cg and lna_cs now state 414 and 93 ohm.
- Run: b9f1d5e against e238eac in the table. S11 at ss_hot went to -7.991 dB, past the limit, as
  the heads rose with res high; entry 39 wins it back.

### 39. C_C's plates reached the CS gate through two cuts, the C_F feeds through one
- Seen: C_C's bottom-plate sheet met the gate band through one via2 area of two cuts and a 1 um
  met2 riser (about 4 ohm); each C_F feed went through one via2 and one via3 cut (6.8 ohm); the
  RFIN strap was printed but not annotated. The printed 0.95 ohm CS gate figure also missed the
  CS stage's own 91 um feed from its edge to the gate plate, 0.31 ohm: the core's met4 over it
  ended 1 um into the stage, since the stage's gcs label, 1 um wide, stood in for the band.
- Fix: a met3 band from the plate sheet over R_B and the gap onto the gate band, met4 over it
  from the MIM array's edge to the gate plate's own met4, via3 arrays between the two; R_B's head
  and the gcs pin's riser meet the band through via2 arrays of at least 3 x 3 cuts (the script
  stops otherwise). Each follower's feed is a 1.8 um met3 island with 4 x 4 via2 and via3 stacked
  on it, the follower cell 1.6 um taller. The script prints every piece and annotate.tcl places
  each one: the CS gate from C_C's plates 1.243 ohm (sheet 0.067, band 0.051, the stage's feed
  with met4 0.180, plate and poly 0.945), under the 1.5 ohm budget; the RFIN strap from the pin
  0.451 ohm, between the rfin port and every device on it; the CG's tap 0.227 ohm, in front of
  the CG and R_SRC; band and top-plate bar to C_C 0.757 ohm, in front of C_C's top plates; each
  C_F feed 0.659 ohm, between its drain and its C_F. The cut counts follow the kit's output rules
  for via2 and via3; the GDS holds 16 via2 and 16 via3 cuts at each feed, as printed.
- Run: 5ff2f9e with Magic's MIM capacitance in the table. NF at ff_hot rose 0.09 dB: in the
  noise terms of 6097222 the RFIN strap adds 0.012 and C_C's band 0.017 to the noise factor, and the
  series pieces lower k from 0.921 to 0.912.

### 40. Every extracted MIM read 4.5 % high
- Seen: Magic counts the met4-over-met3 overlap inside each cap_mim_m3_1, 84.03 aF/um^2 in the
  ngspice style of the kit's tech file (defaultoverlap allm4 metal4 allm3 metal3), which the MIM's
  own model already holds: 700 fF beside C_C, 134 fF beside each C_F.
- Fix: annotate.tcl takes 84.03 aF/um^2 of each MIM's area (w, l and m as extracted) from the
  lumped capacitance between its two plate nets and fails when there is none, when there are two,
  or when the overlap exceeds it: 635.5 fF out between gcs and rfin, 125.3 fF beside each C_F,
  3.0 fF beside the outcs pad. What stays (64 fF beside C_C, 9 to 11 fF beside each C_F) is the
  plates' fringe and the wiring.
- Run: 5ff2f9e, MIM overlap out, in the table: k 0.912 to 0.909, tau_diff -1.60 to -1.38 ps.

### 41. The supply pins stood at one end of their straps
- Seen: the VDD pin covered 10 um at one end of the 588 um strap, 438 um from R_CS's tap (2.7
  ohm); the array's 8 mA went to VSS through one via2 strip of 34 cuts.
- Fix: the whole top strap is the VDD pin and the whole bottom band the VSS pin. R_CG's and R_CS's
  taps are 0.012 and 0.047 ohm, printed and annotated between vdd and each load resistor.
- Attempt 1, the array's switch strap (met1 and met2, 10 um high) joined to VSS by one via field
  at the array's centre: the strap from each half's units to the field is 0.127 ohm, in series
  with every code's Rdeg. NF at ff_hot 4.499 dB, the CS gain 0.13 dB lower, and the unit
  resistance fitted from codes 0 and 15 read 12.3 % high against the schematic array. Not kept.
- Kept: the field runs under the whole row of units (about 10,800 cuts), so each unit returns
  straight down and all see the same path: 0.002 ohm, annotated between the switches and VSS.
  The run of eb26d5d in the table: unit error 0.164 %, NF 4.477 dB.

### 42. The outcs pad after the MIM overlap left
- Seen: with the overlap out and the series pieces in, tau_diff at tt was -1.41 ps (eb26d5d).
- Fix: the pad from 6 to 5.3 um (about 60 fF), in the drawing and in osabalna_core.spice.
- Run: 6097222 in the table: tau_diff +0.40 ps, phase 180.35 deg at tt. (+0.18 ps with the pad
  alone, before the CG's tap was annotated.)

### 43. Two attempts on the RFIN strap's share of the noise figure
- Seen: on 6097222 NF at ff_hot is 4.475 dB against 4.5 dB; the RFIN strap (0.451 ohm) and
  C_C's band and bar (0.757 ohm) add 0.012 and 0.017 to the noise factor.
- Attempt 1, met3 under the riser up to the vdd strap (strap 0.265 ohm) and the met4 over C_C's
  top-plate bar 13.2 um high instead of 5.2 (band and bar 0.479 ohm): NF at ff_hot 4.451 dB, but
  the input took 25 fF more (2.414 pF at ss_hot) and S11 at ss_hot read -7.976 dB. Not kept.
- Attempt 2, the riser's met3 alone: NF 4.460 dB, S11 at ss_hot -8.008 dB (15 fF more). Not
  kept: 0.015 dB of NF margin for 0.038 dB of the thinner S11 margin.
- Result: the strap stays as drawn. Each ohm taken out of the RFIN path costs input capacitance
  where the strap runs over bare field; the lever left is the floorplan (a shorter path from the
  pin to the CG and C_C).
- Runs: noise at ff_hot and sparam at ss_hot on each drawing, annotated, given by
  `-D core_netlist`; DRC and LVS clean on attempt 1.

### 44. The honest netlist at every corner
- Runs: noise at ff_hot, sparam at tt and ss_hot and ac at tt on 6097222, the rest on d7e9d04,
  whose netlists differ only in the names of the C_F plate nodes. NF 3.659 dB at tt, 4.264 at ss_hot, 2.799 at ss_cold, 3.001 at ff_cold, 4.475 at
  ff_hot. S11 -8.589 dB at tt, -8.046 at ss_hot, -8.516 at ss_cold, -8.963 at ff_cold, -8.642 at
  ff_hot. Phase 180.35 deg at tt, 181.06 at ss_hot, 181.30 at ss_cold, 179.91 at ff_cold, 179.61
  at ff_hot. The model bench at tt on d7e9d04: model_gain 0.0087 dB.

## Bias, power-down and the margin by design

### 45. The bias and power-down schematics carried no junctions, no wiring, undrawable widths
- Seen: every device in lna_bias and lna_pd had the kit's default of zero junction area; the two
  100 um fast-start switches on gcs among them. Three res_high_po in lna_bias were 1 and 2 um wide,
  which the generators do not draw. The replicas' poly heads were fixed numbers, while the kit's
  contact resistance moves from 61 to 229 ohm over the resistor corners.
- Fix: every MOS takes ad, as, pd and ps for 0.29 um strips a finger side (shared strips inside);
  the switches have gcs on their drain, the side with fewer strips. XRVD, XRGS take 0.69 um and
  XRCV 1.41 um, lengths set from a tt run of the kit's model so that each keeps its resistance
  with its heads (13.48, 15.55 and 12.0 um). The CG replica's resistor is eight segments of
  R_SRC's own geometry, each head r={2*sw_rcp1/17}; the CS replica's unit head is r={2*sw_rcp1/14}
  for its 14 contacts (ngspice takes the expression in a subcircuit instance). Ideal capacitors
  stand for the wiring until the blocks are drawn: 30 fF on each bias line and fast-start line
  (300 um of 1 um met2 at about 0.1 fF/um) and 2 fF on gcs (the switches sit at the CS gate).
- Cost, on the annotated extraction of e238eac with the switches still at 100 um: S11 at ss_hot
  -8.028 to -7.954 dB (RFIN 2.428 to 2.465 pF at 915 MHz, Rin 59.3 to 59.0 ohm); NF at ff_hot
  4.384 to 4.423 dB. `signoff sim signoff/osabalna.toml sparam --corner ss_hot` and `noise
  --corner ff_hot`.
- The replicas' heads now follow the resistor corner while the core's heads in lna_cg, lna_cs
  and lna_degen are still fixed at 152 ohm a contact, so at res high the replicas set the CS 2.5 %
  and the CG 1.9 % high (biasdc `--schematic`, ss_cold: cs_ratio 1.010 to 1.035, cg_ratio 0.987
  to 1.005 at 1.62 V). The ratios return near 1 once the core's heads follow sw_rcp1 too.
- Bias, biasdc `--schematic` at ss_cold, 1.62 V: the least cascode margin 141 to 132 mV; the
  legs move 1.3 to 3.2 % from 1.62 to 1.98 V, as before. Power at tt 24.05 to 24.02 mW; power-down
  current at ff_hot 0.0890 to 0.0898 uA.

### 46. The fast-start switches were sized for 3 ns
- Seen: two 100 um lvt switches tie gcs to vbcs during the fast-start; with junctions they put
  about 64 fF on gcs, which C_C carries to RFIN at about 0.87 of itself.
- Cause: they were sized to settle the CS gate in 3 ns at ss_cold, where the fast-start lasts
  140 to 185 ns and the wake-up budget is 300 ns.
- Fix: 20 um halves (nf = 2), about 1 kohm at ss_cold, 16 ns against C_C.
- Run, annotated extraction of e238eac with entry 45: S11 at ss_hot -7.954 to -8.096 dB (RFIN
  2.465 to 2.414 pF); NF at ff_hot 4.423 to 4.398 dB; wakeup 71.0 ns at ss_cold and 65.6 ns at
  ss_hot (68.9 and 70.0 ns in the CI run of cd078aa). Crossings: S11 at ff_high_hot -7.585 to
  -7.639 dB, NF at ss_low_hot 4.690 to 4.705 dB (`signoff sim signoff/crossings.toml`).

### 47. Where the RFIN capacitance comes from
- Seen: RFIN carries 2.41 pF at 915 MHz at ss_hot and 2.55 pF at ff_high_hot with the pad,
  against 2.1 pF for S11 to hold with Rin up to 65 ohm.
- How measured: a copy of the sparam deck with every branch of rfin and gcs behind its own 0 V
  source (the CG's fingers, R_SRC, C_C, each class of extracted wiring, the CS gate through its
  gate resistor, R_B, the fast-start switches, the wire estimate); each branch's capacitance is
  the imaginary part of its current over v(rfin), so the gcs branches are already referred to
  RFIN through C_C and add up to C_C's own branch. Run folders of `signoff sim ... sparam` on
  the annotated extraction of 2dcbf4e.

| part, referred to RFIN at 915 MHz | ss_hot, pF | ff_high_hot, pF |
|---|---|---|
| pad (bench) | 0.500 | 0.500 |
| CS gate through C_C (its fingers and gate poly) | 0.844 | 0.896 |
| CS gate wiring to src, the cascode's source and vcas | 0.160 | 0.166 |
| gcs to VSS: C_C's bottom plates over the substrate and the gate wiring | 0.200 | 0.199 |
| fast-start switches on gcs (64 fF at 100 um, entry 46) | 0.014 | 0.012 |
| R_B and the gcs wire estimate | 0.004 | 0.004 |
| CG, gate and source alone (its drain held at AC ground) | 0.127 | 0.111 |
| CG, its drain's pole seen through its output conductance | 0.573 | 0.668 |
| R_SRC | 0.000 | 0.000 |
| RFIN wiring (38 fF to VSS, 15 fF to outcg, which swings in phase and larger) | -0.008 | -0.009 |
| total | 2.414 | 2.548 |

- The largest single part is not a capacitor: the CG's output resistance is only about 1 kohm
  (lvt, L = 0.15 um), so its input admittance is (gm + gmb + gds)/(1 + gds·Z_L) with Z_L the
  drain's R_CG and its 80 to 90 ps pole. The pole's phase turns into 0.57 to 0.67 pF at RFIN and
  the same term holds Rin near 60 ohm at the fast, high-resistor corners; with the drain held at
  AC ground the CG's branch reads 20.5 mS and 0.13 pF instead of 14.5 mS and 0.70 pF.
- Levers, all in the drawn core: the CG's output resistance (a longer CG or a cascode over it,
  entry 49), less capacitance on outcg (the P follower's input through C_F is about 0.2 pF of the
  RFIN figure, entry 48), the CS gate's wiring and C_C's bottom plates (0.36 pF together), and the
  4.5 % that the extraction adds to each MIM. Nothing in lna_bias or lna_pd reaches further: the
  CG's current moves S11 at ff, high passives, 85 C, 1.62 V by 0.01 dB for 13 % (entry 49).

### 48. Attempts on the followers and sinks, none kept
- Seen: at ss, 85 C, 1.62 V with res and cap low the followers and sinks carry 0.397 of the
  noise factor (P follower 0.170, N follower 0.120, sinks 0.108; NF 4.705 dB), against 0.20.
- How tried: each change made on a copy of the run folder's annotated extraction (2dcbf4e): the
  follower fingers' multiplier, C_F's MIM multiplier, the sink fingers' width (the sink current
  follows it, vbsf being fixed), the vbsf unit in lna_bias. NF and the share at ss_low_hot, S11 at
  ff_high_hot, the drains' time constants and gain at tt (`signoff sim signoff/crossings.toml
  noise|sparam` and `signoff/osabalna.toml ac` folders, rerun by ngspice with the copy).

| change | NF, dB | share | S11, dB | tau_diff, ps | gain, dB |
|---|---|---|---|---|---|
| as drawn: 4 x 80 um native, 1.6 mA, C_F 3 pF | 4.705 | 0.397 | -7.639 | -2.3 | 18.79 |
| followers x 0.5 | 4.816 | 0.441 | -7.700 | | |
| followers x 0.75 | 4.727 | 0.398 | -7.657 | -7.7 | 19.00 |
| followers x 1.25 | 4.711 | 0.412 | -7.639 | +3.0 | 18.58 |
| followers x 2 | 4.816 | 0.500 | -7.712 | | |
| C_F x 1.25 | 4.679 | 0.381 | -7.637 | -1.8 | 18.89 |
| sinks and followers at 1.2 mA | 4.799 | 0.462 | -7.629 | -2.1 | 18.77 |
| sinks and followers at 2.0 mA (+1.4 mW at tt) | 4.648 | 0.359 | -7.644 | -2.4 | 18.81 |

- The native follower sits at its optimum width: a wider one loads its drain through C_F (the
  CS path's own term rises from 0.568 to 0.633 at x 2), a narrower one loses gm and the sinks'
  noise, which reaches the output through 1/gm, grows. The sinks run at gm/Id 2.25 with 0.61 V of
  Vdsat; a sink's noise current is bounded near 4kT·γ·2I/V for the headroom V it may take, and
  a higher Vdsat needs vbsf above the 1.27 V its PMOS leg allows at 1.62 V (a 1 um vbsf unit put
  vbsf at 1.51 V and the leg in triode).
- An lvt follower (160 um, L = 0.15 um, its gate at VDD - 0.04 V) cut the share to 0.284 and NF
  to 4.586 dB, but its output sits 32 mV under the load's threshold at ss_cold (`ac` folder of
  ss_cold; the native gives 301 mV over it): not kept.
- C_F x 1.25 gains 0.026 dB and would need a taller follower cell (the kit draws a MIM at most
  30 um a side); more current gains 0.057 dB for 1.4 mW that the 25 mW row does not leave.
- Result: no follower or sink size pays, and lna_sf and layout/follower.tcl are unchanged. Within
  the native follower and the 25 mW row the share stays near 0.40. Halving it needs another
  output stage, such as a sink whose gate is driven from the opposite drain so that it adds its
  gm to the follower's (the noise referred to the gate is then γ/(gm_f + gm_s)); that needs new
  nets in the core and loads outcg with the sink's gate, and was not tried here.

### 49. The CG's length against S11, and the worst S11 point of the range
- Seen: ff with res and cap high at 85 C and 1.62 V, which crossings.toml lacks, gives the worst
  S11 of the range: -7.435 dB, Rin 62.6 ohm, 2.556 pF (`signoff sim signoff/crossings.toml
  sparam` with that corner added in a work copy only; NF there 3.992 dB).
- The CG's current is no lever there: its replica at 1.15 and 0.87 of its width moves S11 from
  -7.435 to -7.447 and -7.422 dB. Rin and the capacitance both come from the CG's output
  conductance against its drain (entry 47).
- A longer CG, tried on a copy of the extraction (every CG finger and the replica at the new
  length, W unchanged, the outcs pad scaled so the drains' time constants agree at tt):

| CG length | S11 ss_hot | S11 ff_high_hot | NF ff_hot | NF ss_low_hot | tau_diff tt, ps | outcs pad |
|---|---|---|---|---|---|---|
| 0.15 um, as drawn | -8.096 | -7.639 | 4.398 | 4.705 | -2.3 | 80 fF |
| 0.18 um | | -8.211 | 4.521 | 4.755 | +10.5 | 80 fF |
| 0.18 um | -8.722 | -8.242 | 4.554 | 4.789 | +0.1 | 190 fF |
| 0.25 um | -8.886 | -8.846 | 4.527 | 4.814 | +29.3 | 80 fF |
| 0.25 um | -8.948 | -8.933 | 4.615 | 4.915 | +1.0 | 380 fF |

- Result: the CG's length trades S11 for NF: 0.25 um buys about 1.2 dB of S11 at the fast,
  high-resistor crossing and costs 0.2 dB of NF at ff_hot, with the phase kept. The NF figures
  are at c_nom; the balance moves with the CG, so a trimmed die runs at another code. Not kept:
  lna_cg and its drawing belong to the core's layout work.

### 50. A cascode over the CG, tried on a copy of the extraction
- Tried: an lvt cascode between the CG's fingers and outcg (eight 5 um fingers, the CG's own
  finger), its gate at VDD; R_CG 49 to 36.5 um long for the balance at tt (the CG path gains
  about 1 dB once its drain no longer loads its input) and the outcs pad at 150 fF. At ss_hot the
  CG keeps 120 mV and the cascode 245 mV over Vdsat, at ss_cold 197 and 392 mV.
- Figures, same copies and benches as entry 49 (first balance, an offset gate at vgcg + 0.4 V
  for the rows that name it):

| figure | as drawn | CG cascode |
|---|---|---|
| RFIN capacitance at ss_hot, pF | 2.414 | 1.921 |
| S11 ss_hot, dB | -8.096 | -10.315 |
| S11 ff_high_hot, dB (offset gate) | -7.639 | -10.116 |
| S11 ff, high passives, 85 C, 1.62 V, dB (offset gate) | -7.435 | -9.864 |
| Rin at ss_hot, ohm | 59.0 | 51.0 |
| NF ff_hot, dB | 4.398 | 4.691 |
| NF ss_hot, dB (offset gate) | 4.110 | 4.404 |
| NF ss_low_hot, dB (offset gate) | 4.705 | 5.027 |
| imbalance at tt, ss_cold, dB | 0.15, 0.24 | 0.57, 0.95 |

- The cascode takes the drain's pole off RFIN: 0.5 pF less, S11 2.2 to 2.5 dB better at every
  point tried. NF rises about 0.3 dB, and every term of the noise factor grows by 10 to 16 %:
  with Rin at 51 ohm instead of 59 to 63, RFIN takes a smaller share of the source's voltage, and
  each noise source is referred to less signal. The CG's current hardly moves Rin here either
  (0.8 of it: 51.5 to 52.5 ohm at ss_hot), since R_SRC in parallel holds it; a larger R_SRC would
  raise Rin and lower its own noise, but lifts RFIN and takes the CG's Vds, which the cascode
  has already spent.
- Result: not kept. S11 and NF trade through Rin; the cascode frees 0.5 pF that can be spent on
  Rin, but a design that meets both targets needs the CG, R_SRC and R_CG set again together in
  the drawn core.

### 51. The CG gate's bypass was short of AC ground
- Seen: with an ideal 1 nF beside each of the vgcg and vcas bypasses, S11 at ss_hot reads
  -8.485 dB against -8.096 and NF at ff_hot 4.344 dB against 4.398 (copies of the run folders of
  2dcbf4e). At 915 MHz the 4.7 pF MOS capacitor on vgcg is 37 ohm of reactance in the CG's gate,
  which the CG's input sees.
- Tried, multipliers on the vgcg and vcas bypasses (4.7 pF each today), on copies of the run
  folders; the wake-up deck rerun on the same copies:

| vgcg, vcas | S11 ss_hot | NF ff_hot | t_wake ss_cold | t_wake ss_hot |
|---|---|---|---|---|
| 4.7, 4.7 pF | -8.096 | 4.398 | 71.0 | 65.6 |
| 9.4, 4.7 pF | -8.245 | 4.381 | 78.7 | 69.9 |
| 4.7, 9.4 pF | -8.126 | 4.385 | | |
| 9.4, 9.4 pF | -8.278 | 4.369 | 118.0 | |
| 14.1, 4.7 pF | -8.299 | 4.376 | | |
| 14.1, 9.4 pF | -8.332 | 4.364 | 116.9 | 562.8 |
| 18.8, 4.7 pF | -8.327 | 4.374 | 480.9 | |
| 18.8, 18.8 pF | -8.378 | 4.356 | | |

- Cause of the wake-up cliff: vgcg and vcas charge from their mirror legs alone (156 and 100 uA),
  so a larger bypass slows RFIN's rise; once RFIN still moves when the fast-start releases the CS
  gate, C_C carries the rest onto gcs, and R_B·C_C (300 ns) takes it off (73 mV at 300 ns in the
  14.1 pF run at ss_hot).
- Fix: the vgcg bypass doubled to 9.4 pF (W = 600 um, L = 2 um), the vcas bypass kept. It must be
  drawn beside the CG's gate: 300 um of 1 um met2 between them would put 37 ohm back.
- Run, annotated extraction of 2dcbf4e with the change (`signoff sim signoff/osabalna.toml
  BENCH --corner C`): S11 -8.704, -8.245, -8.626, -8.997, -8.690 dB at tt, ss_hot, ss_cold,
  ff_cold, ff_hot (-8.584, -8.096, -8.512, -8.930, -8.571 before); NF 3.538, 4.096, 2.671, 2.896,
  4.381 dB (3.551, 4.110, 2.681, 2.907, 4.398). Crossings: S11 -7.772 dB at ff_high_hot (-7.639),
  NF 4.687 dB at ss_low_hot (4.705) and 4.515 dB at ff_hot_low_supply. Power at tt 24.02 mW,
  power-down current at ff_hot 0.0896 uA. Wake-up on the copies: 78.7, 69.9 and 61.2 ns at
  ss_cold, ss_hot and ff_cold (71.0, 65.6 and 56.8 ns before); `signoff sim ... wakeup` with the
  change: 65.6 ns at tt and 56.8 ns at ff_hot (59.0 and 60.1 ns before). At ff with high
  passives, 85 C, 1.62 V (added to a work copy of crossings.toml only) S11 reads -7.562 dB
  (-7.435 before), still the worst point of the range.
- The CG path gains 0.25 dB with its gate nearer AC ground: at tt the pre-trim imbalance at
  c_nom goes from 0.15 to 0.40 dB (phase 180.5 to 180.0 deg, tau_diff -2.3 to -0.4 ps), so the
  typical die now balances nearer code 5; the trim takes it up, and lna_degen's code windows
  should be read again.

## Rows at the trimmed codes, the whole range, CI time

### 52. Gain, noise and S11 were judged at a code no die may run at
- Seen: the ac, noise and sparam benches ran at c_nom = 4 only, while each die runs at the code
  its search chose. The search runs at 1.8 V and 27 C, so the code follows process, passives and
  mismatch only. Trim bench, 50 samples a pairing, on the annotated extraction:

  | pairing | run at | codes chosen (dies) | window |
  |---|---|---|---|
  | tt, typical passives | tt | 3 (2), 4 (20), 5 (24), 6 (4) | 2 to 7 |
  | ss, high passives | ss_hot | 3 (3), 4 (30), 5 (16), 6 (1) | 2 to 7 |
  | ss, low passives | ss_low_hot | 8 (2), 9 (3), 10 (11), 11 (17), 12 (11), 13 (3), 14 (2), 15 (1) | 7 to 15 |
  | ff, low passives | ff_hot | 5 (6), 6 (22), 7 (19), 8 (3) | 5 to 9 |
  | ff, high passives | ff_high_hot_1v98 | 1 (1), 2 (32), 3 (17) | 0 to 3 |

- Fix: lna_degen states a code window for each pairing, the codes chosen plus one code at an end
  that fewer than 5 of the 50 dies took; tools/code_window.tcl reads it for the benches and the
  trim bench. The ac, noise and sparam decks run all 16 codes (each figure printed as NAME_cCODE);
  their post scripts (benches/window_post.tcl, benches/noise_post.tcl) print the worst over the
  corner's window and its code, and every other figure at the code where the first falls. The
  noise ranking is taken at the worst code. The trim bench prints code_window_margin, the
  distance of its code from the nearer end of the window, and the row code_window holds it at 0
  or more at every corner and sample.
- Before and after, on the extraction (`signoff sim signoff/osabalna.toml ac|noise|sparam
  --corner tt`, and the same decks at the four other corners through the range configuration of
  entry 54, whose corners ss_high_hot_1v62, ss_high_cold_1v62, ff_low_cold_1v98 and
  ff_low_hot_1v98 are ss_hot, ss_cold, ff_cold and ff_hot). The per-code figures at code 4 equal
  those of the CI run of cd078aa.

  | corner | gain dB, c_nom | gain dB, window (code) | NF dB, c_nom | NF dB, window (code) | S11 dB, c_nom | S11 dB, window (code) |
  |---|---|---|---|---|---|---|
  | tt | 18.78 | 18.51 (2) | 3.563 | 3.638 (2) | -8.510 | -8.437 (7) |
  | ss_hot | 18.88 | 18.59 (2) | 4.147 | 4.247 (2) | -8.028 | **-7.959** (7) |
  | ss_cold | 20.12 | 19.83 (2) | 2.704 | 2.758 (2) | -8.449 | -8.373 (7) |
  | ff_cold | 18.61 | 18.70 (5) | 2.901 | 2.883 (5) | -8.841 | -8.734 (9) |
  | ff_hot | 17.34 | 17.44 (5) | 4.384 | 4.347 (5) | -8.503 | -8.393 (9) |

- Result: a higher code raises the CS path's gain and its input capacitance, so S11 is worst at
  the top of each window and gain and NF at the bottom. S11 at ss_hot misses: -7.959 dB at code 7
  and -7.980 dB at code 6, which one die of 50 chose. The remedy is less input capacitance, a
  change of the drawn core; it is not made here, and the row s11 stands open. The stretch NF at
  tt reads 3.638 dB at code 2. tau_diff_ps at tt is -2.44 ps (code 2) against -2.37 ps at c_nom.

### 53. The trim range runs out at ss with low passives
- Seen: at ss with low passives the 50 dies chose codes 8 to 15, and the die that read +0.673 dB
  at code 8 balanced at code 15 with -0.004 dB: nothing of the 0.4 dB the range owes above the
  worst die is left.
- Check at every pairing: the codesweep bench on the nominal die at the tester's condition
  (`signoff sim CONFIG codesweep --corner C --samples 0 --at vdd=1.8 --at temp=27`), each die's
  sweep taken as the nominal one moved by the die's own reading at code 8 (the search's first,
  at the same condition), over the same 50 samples as entry 52:

  | pairing | nominal at code 0, 8, 15 (dB) | dies at code 8 (dB) | least left below code 0 | least left above code 15 | largest step |
  |---|---|---|---|---|---|
  | tt, typical | +1.473, -0.590, -1.340 | -0.951 to -0.279 | 1.11 dB | 1.03 dB | 0.41 dB |
  | ss, high | +1.470, -0.727, -1.534 | -1.083 to -0.422 | 1.12 dB | 1.23 dB | 0.44 dB |
  | ss, low | +2.296, +0.360, -0.335 | -0.013 to +0.673 | 1.92 dB | **0.02 dB** | 0.39 dB |
  | ff, low | +1.643, -0.235, -0.916 | -0.569 to +0.032 | 1.31 dB | 0.65 dB | 0.38 dB |
  | ff, high | +0.869, -1.158, -1.882 | -1.439 to -0.916 | 0.59 dB | 1.64 dB | 0.41 dB |

- Cause: at ss with low passives the nominal die balances near code 11, high in the range, and
  since Gm never exceeds gm the last codes move the CS path by only about 0.07 dB each (the die
  above read +0.070 dB at 14 and -0.004 dB at 15). Why this pairing wants so strong a CS path
  was not traced here.
- Not mended: the range needs n0 and R_unit resized (more upward range about c_nom), a drawn
  change of the array handed to the layout work. Every die of the 50 still trimmed to 0.25 dB
  at its corner (entry 54), but a die beyond them would end out of range.

### 54. The whole range: 16 ends, five of them in CI
- Seen: the lock's corners and the six crossings of entry 24 covered ten of the 16 ends of
  process, supply, temperature and passives, and the crossings had no rows.
- Fix: `make crossings` writes the 16 ends (tools/range_config.tcl), runs ac, noise and sparam
  at each (each figure the worst over the end's code window), ranks them for each row
  (tools/range_table.tcl), then runs p1db, wakeup, pd and trim (50 samples) once at the end that
  is worst for their rows. The five worst ends for gain, NF and S11 are the corners of
  signoff/crossings.toml, with rows crossing_gain (at least 11 dB), crossing_nf (at most 4.5 dB)
  and crossing_s11 (at most -8 dB); `make check` runs it.
- Run: `signoff sim build/range/range.toml ac|noise|sparam --corner C --samples 0` at each end
  on the annotated extraction of commit 0aca12d, posts taken again with the windows of entry 52
  (ff high 0 to 3). Gain dB, NF dB and S11 dB, with the code where each falls:

  | end | gain (code) | NF (code) | S11 (code) |
  |---|---|---|---|
  | ff_high_cold_1v62 | 18.99 (0) | 2.742 (0) | -7.900 (3) |
  | ff_high_cold_1v98 | 19.48 (0) | 2.671 (0) | -8.001 (3) |
  | ff_high_hot_1v62 | 17.63 (0) | 4.267 (0) | -7.419 (3) |
  | ff_high_hot_1v98 | 18.17 (0) | 4.146 (0) | -7.613 (3) |
  | ff_low_cold_1v62 | 18.23 (5) | 2.954 (5) | -8.675 (9) |
  | ff_low_cold_1v98 | 18.70 (5) | 2.883 (5) | -8.734 (9) |
  | ff_low_hot_1v62 | 16.91 (5) | 4.481 (5) | -8.251 (9) |
  | ff_low_hot_1v98 | 17.44 (5) | 4.346 (5) | -8.393 (9) |
  | ss_high_cold_1v62 | 19.83 (2) | 2.758 (2) | -8.373 (7) |
  | ss_high_cold_1v98 | 20.23 (2) | 2.703 (2) | -8.422 (7) |
  | ss_high_hot_1v62 | 18.59 (2) | 4.247 (2) | -7.959 (7) |
  | ss_high_hot_1v98 | 19.06 (2) | 4.147 (2) | -8.121 (7) |
  | ss_low_cold_1v62 | 18.70 (7) | 3.011 (7) | -9.021 (15) |
  | ss_low_cold_1v98 | 19.14 (7) | 2.944 (7) | -9.033 (15) |
  | ss_low_hot_1v62 | 17.46 (7) | 4.584 (7) | -8.700 (15) |
  | ss_low_hot_1v98 | 17.95 (7) | 4.452 (7) | -8.816 (15) |

- Misses, on the extraction: NF at ss_low_hot_1v62, 4.584 dB at code 7 (4.690 dB at c_nom, a
  code no such die takes; 4.557 dB at code 8); S11 at ff_high_hot_1v62 (-7.419 dB),
  ff_high_hot_1v98 (-7.613 dB), ff_high_cold_1v62 (-7.900 dB) and ss_high_hot_1v62, which is
  ss_hot (-7.959 dB). ff_low_hot_1v62 now meets NF (4.482 dB at code 5, 4.521 dB at c_nom). Gain
  holds everywhere, 16.91 dB at worst.
- Corners of crossings.toml: ss_low_hot_1v62 (worst NF), ff_low_hot_1v62 (least gain, second
  NF), ff_high_hot_1v62, ff_high_hot_1v98 and ff_high_cold_1v62 (worst S11; ss_high_hot_1v62 is
  the lock's ss_hot, and ff_high_cold_1v98 at -8.001 dB falls just inside the limit).
- Long benches, once each, at the end worst for their rows by the crossings of entry 24 (the
  P1dB and the wake-up at 85 C and 1.62 V, the power-down current at ff, 85 C, 1.98 V, the trim
  where the range runs out):

  | bench | end | figure | limit |
  |---|---|---|---|
  | p1db | ff_low_hot_1v62 | ip1db_dbm -11.42 (at c_nom) | at least -18 |
  | wakeup | ss_low_hot_1v62 | t_wake_ns 73.2, gain_final_db 17.18 | at most 500; at least 11 |
  | pd | ff_high_hot_1v98 | i_pd_ua 0.0891 | at most 1 |
  | trim, 50 samples | ss, 1.62 V, 85 C, low passives | trimmed imbalance 0.065 to 0.247 dB, phase 178.4 to 179.0 deg, pre-trim 0.54 to 1.14 dB, codes 8 to 15 | at most 1 dB; 175 to 185 deg |
  | trim, 50 samples | ff_high_hot_1v98 | trimmed imbalance 0.007 to 0.267 dB, phase 181.8 to 182.5 deg, pre-trim 0.32 to 0.84 dB, codes 1 to 3 | at most 1 dB; 175 to 185 deg |

  Runs: `signoff sim build/range/range.toml p1db|wakeup|pd --corner C --samples 0`, `signoff
  sim build/range/range.toml trim --corner ff_high_hot_1v98 --samples 50` and, for ss with low
  passives, `signoff sim signoff/crossings.toml trim --corner ss_low_hot --samples 50` on the
  crossings file as it stood (the same condition as ss_low_hot_1v62), all on the extraction of
  commit 0aca12d.
- Left open: the NF miss at ss_low_hot_1v62 and the S11 misses at ff with high passives and at
  ss_hot. Both need the drawn core changed (entries 32 and 33: the input capacitance, the output
  stage's noise share); neither was mended here.

### 55. CI spent 11,656 CPU-s in its spec checks
- Seen: in the CI run of cd078aa the spec checks took 11,656 CPU-s on 8 cores (wake-up 4,663 over
  five corners, trim 3,386 over 250 samples, P1dB 3,081, model 402, the rest 124) and the faults
  200 s; CI took 32 min against the 30 it aims at, and the crossings configuration now runs too.
- Cause: the wake-up transient stepped at a 40th of a cycle for 2,948 cycles and the P1dB
  transients at a 64th for 250 cycles each; the trim bench solved every operating point twice (an
  op, then the one the AC analysis solves anyway) and ran the corner's condition in a second
  ngspice even where it is the tester's own (tt).
- Fix: the wake-up transient steps at most a 20th of a cycle and the P1dB transients a 32nd; both
  measures still read the run linearized to a 40th and a 64th, so no measure changed. The trim
  bench solves a separate operating point once a run (the condition's checks and the DC levels)
  and then checks the trim sources' levels before each AC reading; at tt its corner figures are
  the tester run's own readings. The wake-up bench's time limit is 15 minutes.
- Figures before (CI run of cd078aa, the same circuit, layout and benches) and after (`signoff
  sim signoff/osabalna.toml BENCH --corner C --samples 0|50 -j 1` on the annotated extraction of
  commit 0aca12d), at tt and at the bench's worst corner:

  | bench | corner | figure | before | after | margin to the limit |
  |---|---|---|---|---|---|
  | wakeup | tt | t_wake_ns | 61.20 | 61.20 | 439 ns |
  | wakeup | tt | gain_final_db | 18.78 | 18.771 | 7.8 dB |
  | wakeup | ss_hot | t_wake_ns | 69.95 | 69.95 | 430 ns |
  | wakeup | ss_hot | gain_final_db | 18.88 | 18.866 | 7.9 dB |
  | p1db | tt | ip1db_dbm | -8.479 | -8.482 | 9.5 dB |
  | p1db | ss_hot | ip1db_dbm | -10.91 | -10.905 | 7.1 dB |
  | trim, 50 samples | tt | every figure of every sample | | identical | |
  | trim, 50 samples | ss_hot | every figure of every sample | | identical | |

  The trim figures were compared sample by sample against a run of the bench as it stood
  (`signoff sim signoff/osabalna.toml trim --corner tt,ss_hot,ff_hot --samples 50`): code,
  imbalance, phase and pre-trim imbalance agree to the last printed digit in all 100 samples.
- CPU a run on the annotated extraction (user and system, `/usr/bin/time` around `signoff sim
  ... -j 1`):

  | bench | before | after |
  |---|---|---|
  | wakeup | about 930 s (4,663 over five corners) | 423 s at tt, 441 s at ss_hot |
  | p1db | about 616 s (3,081 over five corners) | 276 s at tt, 254 s at ss_hot |
  | trim, a sample | about 13.5 s (3,386 over 250) | 6.7 s at tt, 9.8 s at ss_hot |
  | ac, all 16 codes | | 27 to 72 s, 38 s on average over 17 corners |
  | noise, all 16 codes | | 18 to 38 s, 26 s on average |
  | sparam, all 16 codes | | 18 to 39 s, 24 s on average |

- Estimate for CI: wake-up 2,160, trim about 2,290, P1dB 1,330, model 400, ac, noise and sparam
  440 at the five corners and 250 at the five crossings (measured: `signoff sim
  signoff/crossings.toml ac noise sparam` at all five, 251 s), power, pd and rdeg about 85: about
  6,950 CPU-s of spec checks against 11,656. The s11 fault reruns sparam at every corner, about 120 s more than
  before. The longest single run is a wake-up run of about 7 minutes.

### 56. The merged design: the balance on c_nom, code windows and the whole range again
- Seen: with the honest netlist, the smaller fast-start switches and the larger CG gate bypass
  together, the typical die balanced near code 5.7, not at c_nom = 4: the ac bench at tt read
  +0.352 dB of imbalance at code 4 (CI run of af92850), and the dies chose codes 5 to 8 at tt and
  10 to 15 at ss with low passives, where one of 50 ended out of range at code 15 with 0.26 dB
  left (`signoff sim ... trim --samples 50` on commit 9029985).
- Fix: R_CS from 56 to 59 um long (93 to 98 ohm at tt), in lna_cs and its drawing: 0.010 dB at
  code 4 at tt (`signoff sim signoff/osabalna.toml ac --corner tt`, commit 842dc9c). At 58.4 um it
  read 0.076 dB. DRC, LVS and the extraction stay clean; the CS's cascode keeps 211 mV over
  Vdsat at ss_hot, 1.62 V, against 256 mV (biasdc `--schematic`).
- Cost: the dies now take codes about 1.5 lower, where the CS is more degenerated: NF at ff_hot
  over its window 4.412 to 4.464 dB, at ss_low_hot_1v62 4.636 to 4.670 dB, at tt 3.607 to 3.671
  dB. S11 gains a little: -8.174 to -8.192 dB at ss_hot, -7.541 to -7.619 dB at
  ff_high_hot_1v62. Wake-up at ss_hot 69.9 to 124.6 ns: the CS gate's release from the
  fast-start (20 mV on gcs at 100 ns) now dips the output 1.43 dB for a few cycles, just past the
  1 dB the measure allows, against 500 ns for the row and 300 ns for the budget (CI runs of
  af92850 and 052738d). Kept: every die of the 50 at ss with low passives now trims in range, and
  the untrimmed code is the typical balance again. The NF margin at ff_hot is 0.036 dB.
- Windows set again from 50 samples of each pairing on commit 842dc9c, by the rule of entry 52
  (the codes chosen, and one more code past an end that fewer than 5 dies took):

  | pairing | run at | codes chosen (dies) | window |
  |---|---|---|---|
  | tt, typical | tt | 3 (7), 4 (30), 5 (12), 6 (1) | 3 to 7 |
  | ss, high | ss_hot | 4 (32), 5 (17), 6 (1) | 4 to 7 |
  | ss, low | ss_low_hot_1v62 | 7 (5), 8 (17), 9 (12), 10 (12), 11 (3), 12 (1) | 7 to 13 |
  | ff, low | ff_hot | 4 (20), 5 (21), 6 (8), 7 (1) | 4 to 8 |
  | ff, high | ff_high_hot_1v62 | 2 (17), 3 (33) | 2 to 3 |

  Trimmed imbalance over those runs at most 0.42 dB (ss_hot), phase 178.8 to 183.9 deg
  (183.9 at ff_high_hot_1v62), no die out of range.
- The whole range again (`signoff sim build/range/range.toml ac noise sparam` at the 16 ends on
  commit 842dc9c with these windows), each figure the worst over the end's window, with its code:

  | end | gain dB | NF dB | S11 dB |
  |---|---|---|---|
  | ff_high_cold_1v62 | 19.48 (2) | 2.744 (2) | -8.109 (3) |
  | ff_high_cold_1v98 | 19.99 (2) | 2.687 (2) | -8.211 (3) |
  | ff_high_hot_1v62 | 18.12 (2) | 4.197 (2) | **-7.619** (3) |
  | ff_high_hot_1v98 | 18.70 (2) | 4.085 (2) | **-7.830** (3) |
  | ff_low_cold_1v62 | 18.28 (4) | 3.073 (4) | -8.973 (8) |
  | ff_low_cold_1v98 | 18.77 (4) | 3.008 (4) | -9.017 (8) |
  | ff_low_hot_1v62 | 16.96 (4) | **4.591** (4) | -8.594 (8) |
  | ff_low_hot_1v98 (ff_hot) | 17.50 (4) | 4.464 (4) | -8.728 (8) |
  | ss_high_cold_1v62 (ss_cold) | 20.30 (4) | 2.782 (4) | -8.617 (7) |
  | ss_high_cold_1v98 | 20.70 (4) | 2.737 (4) | -8.665 (7) |
  | ss_high_hot_1v62 (ss_hot) | 19.03 (4) | 4.218 (4) | -8.192 (7) |
  | ss_high_hot_1v98 | 19.53 (4) | 4.126 (4) | -8.374 (7) |
  | ss_low_cold_1v62 | 18.81 (7) | 3.122 (7) | -9.330 (13) |
  | ss_low_cold_1v98 | 19.25 (7) | 3.063 (7) | -9.325 (13) |
  | ss_low_hot_1v62 | 17.58 (7) | **4.670** (7) | -9.061 (13) |
  | ss_low_hot_1v98 | 18.06 (7) | **4.547** (7) | -9.167 (13) |

- Corners of crossings.toml, the five worst ends: ss_low_hot_1v62, ff_low_hot_1v62 and
  ss_low_hot_1v98 (NF misses; ff_low_hot_1v62 also the least gain), ff_high_hot_1v62 and
  ff_high_hot_1v98 (S11 misses). ff_high_cold_1v62, at -8.109 dB, is the next and left out.
- Long benches at the worst ends, on commit 5ff15e3 before the R_CS change (its windows 5 to 9,
  5 to 8, 9 to 15, 6 to 11 and 3 to 6): p1db at ff_low_hot_1v62 -11.19 dBm; wakeup at
  ss_low_hot_1v62 67.8 ns, final gain 17.15 dB; pd at ff_high_hot_1v98 0.0899 uA. Not rerun
  after the R_CS change.
- Left open, in signoff/pending: NF over 4.5 dB at the three ends in bold, S11 over -8 dB at the
  two, with the attempts of entries 32, 33 and 46 to 51; the trim range at ss with low passives,
  whose three codes above the worst die give about 0.25 dB against the 0.4 dB owed (entry 53).

## The CG stage under a cascode

Runs of this part: `signoff sim CONFIG BENCH --corner C --samples 0 --out build/work/...` on the
annotated extraction of the branch's drawing as each entry states, `biasdc --schematic` for the
operating points. "Before" is the extraction of 7474774 (the circuit of the CI run of 052738d):
S11 -8.192 dB at ss_hot (code 7), -7.618 dB at ff_high_hot_1v62 (code 3); NF 4.464 dB at ff_hot
(code 4), 4.670 dB at ss_low_hot_1v62 (code 7); RFIN 2.47 pF at ss_hot (code 7), Rin 58.5 ohm
(code 4); imbalance +0.01 dB and tau_diff -1.34 ps at tt, code 4.

### 57. CG: a cascode over the CG, drawn, with R_CG alone set again
- Tried: an lvt cascode of eight 5 um fingers between the CG's drain and outcg, its gate on vdd,
  drawn in the CG's row (layout/cg_stage.tcl); the CG, R_SRC and its current unchanged.
- Seen, R_CG as it was (414 ohm): RFIN 1.99 pF and Rin 51.8 ohm at ss_hot, S11 -10.03 dB (code
  4); the CG path 2.13 dB over the CS path at tt, tau_diff +29.4 ps, phase 173.2 deg.
- With R_CG 38.2 um long (the CG path still 0.62 dB over at tt): S11 at ss_hot -10.17 dB (code
  7), NF at ff_hot 4.719 dB (code 4), at ss_low_hot_1v62 4.939 dB (code 7).
  Every noise term grew by about 10 %: at 51 ohm RFIN takes less of the source's voltage.
- Not kept as it stands: the freed capacitance is spent on Rin in entry 58.

### 58. CG: Rin raised with the freed capacitance
- How: the CG's current down (its mirror leg's fingers), R_SRC longer, the CG wider, R_CG set
  again for the balance each time. Figures at the code that is worst over each window, with the
  outcs pad at 5.3 um unless a pad is named (the pad is entry 59's).

  | CG fingers, leg fingers (CG mA), R_SRC um, R_CG um | Rin ss_hot | S11 ss_hot | S11 ff_high_hot_1v62 | NF ff_hot | NF ss_low_hot_1v62 | vgcg ss_cold, 1.62 V | imbalance tt |
  |---|---|---|---|---|---|---|---|
  | 32, 40 (1.00), 60.1, 42.5 | 61.4 | -9.15 | | 4.460 | | 1.304 | -0.10 |
  | 40, 34 (0.85), 67.6, 47.4 | 65.3 | -8.68 | -8.61 | 4.355 | 4.582 | 1.262 | -0.13 |
  | 40, 34 (0.85), 67.6, 45.6, pad 12.5 um | 65.1 | -8.76 | -8.72 | 4.476 | 4.716 | 1.262 | +0.09 |
  | 48, 32 (0.80), 97.5, 45.6, pad 12.5 um | 79.1 | -7.19 | -7.76 | 4.386 | 4.624 | 1.415 | -0.39 |
  | 40, 36 (0.90), 67.1, 44.2, pad 12 um | 63.5 | -8.89 | -8.89 | 4.480 | 4.717 | 1.291 | +0.19 |
  | 32, 38 (0.95), 65.1, 43.7, pad 12 um | 64.1 | -8.93 | -9.00 | 4.497 | 4.734 | 1.316 | +0.15 |
  | 40, 38 (0.95), 62.6, 41.4, pad 12 um | 60.8 | -9.16 | -9.16 | 4.559 | 4.794 | 1.286 | +0.13 |
  | 42, 39 at 1:7 (0.85), 67.6, 45.2, pad 12 um | 64.6 | -8.77 | -8.73 | 4.472 | 4.710 | 1.262 | +0.06 |
  | 42, 39 at 1:7 (0.85), 67.6, 45.2, pad 12.3 um | | | | 4.478 | 4.717 | | +0.09 |
  | 40, 54 at 1:5 (0.84), 67.6, 45.2, pad 12.3 um | 65.3 | -8.74 | -8.70 | 4.483 | 4.722 | 1.258 | -0.03 |
  | 40, 54 at 1:5 (0.84), 66.0, 45.2, pad 12.3 um (kept) | 64.8 | -8.78 | -8.74 | 4.492 | 4.731 | | -0.02 |

- Two limits close in. vgcg must stay under 1.3 V at ss_cold, 1.62 V, and RFIN's DC level lifts
  the CG's threshold by the body effect, so vgcg rises about 1.2 V for each volt on RFIN: R_SRC
  times the CG's current may not pass about 0.5 V there, and Rin can only rise as the current
  falls. The biasdc bench holds the CG replica's leg within 30 % of 156.25 uA and reads the
  CG's current against 8 times it; at 1:8 a CG under 0.93 mA leaves the leg out of that range
  and the bench prints no figures (leg of 34 and 36 fingers). The replica was first 1:7 (six CG
  fingers over seven R_SRC segments, a leg of 39 fingers), then 1:5 for the wake-up (entry 60):
  eight CG fingers over five segments on a leg of 54 fingers (168.75 uA). The bench's cg_ratio
  reads 5/8 of the true ratio (0.596 at ss_cold for 0.954), which the bench must be told.
- Each ohm of Rin is worth about 0.025 dB of NF at ff_hot, and Rin is highest at ss_hot, where
  S11 and the 65 ohm of the capacitance budget bind; the NF corners run at lower Rin (58 ohm at
  ff_hot, 62 ohm at ss_low_hot_1v62).
- Kept: 40 fingers (200 um), 0.84 mA, R_SRC 66 um (547 ohm, Rin 65.1 ohm at ss_hot at code 4,
  the worst of its window), R_CG 45.2 um (380 ohm), the cascode as in entry 57. The CG's current
  falls from 1.25 to 0.84 mA and its replica leg rises from 156 to 169 uA: about 0.7 mW less at
  tt, free for the CS stage.

### 59. CG: the drains' time constants and the CG's noise cancellation
- Seen: with the cascode the CG's drain sees R_CG alone, not R_CG against the CG's output
  resistance, and tau_cg at tt rose from 86 ps to 113 to 121 ps over the sizes of entry 58; the
  CS drain's is 87 ps. Padding
  outcs to match costs NF: at 0.85 mA the pad of 12.5 um took NF at ff_hot from 4.355 to 4.476 dB
  and the CG's channel term in the noise factor from 0.18 to 0.23.
- Cause: the CG's channel noise cancels only as far as the noise voltage it leaves on RFIN,
  which the CS path carries, matches its own current through R_CG. RFIN's other capacitance
  (the pad and the CS gate through C_C, about 1.7 pF, 9.8 mS of susceptance at 915 MHz) turns
  that voltage by some 25 degrees against the CG's current (46 ohm against 9.8 mS). Before, the CG's own drain pole put
  a like susceptance into the CG's input admittance and the two largely cancelled; the cascode
  took it out with the 0.5 pF. A lag of the CG's drain against the CS's helps for the same
  reason, but the drain_time_constants row allows 5 ps at tt.
- Result: at 1:7 the outcs pad at 12 um gave tau_diff +4.74 ps at code 4 and +5.11 ps at code
  7, the worst of the tt window; at 12.3 um +3.18 and +3.57 ps. With the kept sizes and 12.3 um:
  +2.45 ps at code 4, +2.84 ps at worst, imbalance -0.02 dB; over the corners tau_diff runs from
  -6.1 ps (ss_cold) to +9.8 ps (ff_hot) and the phase at code 4 from 178.0 to 181.7 deg. The
  CG's channel term stays large where the drains agree: 0.33 at ss_hot (1:7, pad 12 um), where
  NF rose from 4.218 to 4.36 dB.
- A smaller cascode does not give the susceptance back: three 5 um fingers (schematic, ss_hot)
  put Rin at 76 ohm and S11 at -8.40 dB (-10.00 with eight) for an NF 0.01 dB worse.

### 60. CG: the wake-up at 1:7
- Seen: with the replica at 1:7 (leg 122 uA) wakeup at ss_hot read 499.45 ns against 124.6 ns
  before: vgcg's 9.4 pF charges from the leg alone, and RFIN, now settling at 0.55 V instead of
  0.45 V, still rose (0.52 V at 200 ns) when the fast-start released the CS gate; C_C carried
  the rest onto gcs (47 mV at 200 ns) and R_B·C_C took it off.
- Fix: the replica at 1:5 on a leg of 54 fingers (168.75 uA), the CG's current unchanged.
- Run: wakeup at ss_hot, 124.6 ns at 1:7's sizes with 1:5; 122.4 ns with R_SRC at 66 um, final
  gain 18.37 dB.

### 61. CG: R_SRC folded in two segments, not kept
- Seen: R_SRC at 67.6 um makes the CG stage 82.6 um tall, the core 206.7 um (188.1 before) and
  123,746 um2 (110,657), and the RFIN strap 0.576 ohm (0.451); at 66 um, 205.1 um, 122,591 um2
  and 0.565 ohm.
- Tried: R_SRC as two 32.7 um segments side by side, joined at their top heads: core back to
  184.3 um and 110,336 um2, the strap 0.426 ohm. DRC and LVS not run.
- Not kept: the core's report names R_SRC's piece on RFIN as a resistor from rfin to vss; the
  folded R_SRC has none, and annotate.tcl stops (no device for the series piece rfin rsrc). The
  fold needs that line in osabalna_core.tcl to name the fold's inner node.

### 62. CG: where the first cut stands
- Runs: every figure the worst over its window, on the extraction of this branch with the outcs
  pad at 12.3 um (osabalna_core.tcl and .spice changed in the work copy only); before, the CI run
  of 052738d and entry 56.

  | corner | S11 before | S11 after | NF before | NF after | gain before | gain after |
  |---|---|---|---|---|---|---|
  | tt | -8.703 | -9.728 | 3.671 | 3.725 | 18.84 | 18.38 |
  | ss_hot | -8.192 | -8.783 | 4.217 | 4.389 | 19.03 | 18.40 |
  | ss_cold | -8.617 | -10.160 | 2.782 | 2.827 | 20.30 | 19.96 |
  | ff_cold | -9.017 | -10.345 | 3.008 | 2.958 | 18.77 | 18.44 |
  | ff_hot | -8.728 | -9.329 | 4.464 | 4.492 | 17.50 | 16.92 |
  | ss_low_hot_1v62 | -9.061 | -8.997 | 4.670 | 4.731 | | |
  | ss_low_hot_1v98 | -9.167 | -9.329 | 4.547 | 4.589 | | |
  | ff_low_hot_1v62 | -8.594 | -8.980 | 4.591 | 4.645 | | |
  | ff_high_hot_1v62 | -7.619 | -8.736 | 4.197 | 4.376 | | |
  | ff_high_hot_1v98 | -7.830 | -9.091 | 4.085 | 4.234 | | |

- RFIN at 915 MHz, pad included, inside each window: at most 2.02 pF (ff_low_hot_1v62, code 8);
  Rin 46.4 ohm (ff_cold) to 65.1 ohm (ss_hot, code 4).
- Other rows: ac at tt imbalance -0.02 dB, tau_diff +2.45 ps (+2.84 at worst), phase 179.9
  deg; p1db at ss_cold -11.49 dBm (-9.75 before); wakeup at ss_hot 122.4 ns; power at tt 23.28
  mW (24.03 before); biasdc at ss_cold, 1.62 V: vgcg 1.258 V, the CG 205 mV and its cascode 436
  mV over Vdsat, I·R_CG 0.33 V; at ss_hot the CG 132 mV and the cascode 295 mV, the CG leg's
  PMOS cascode 47.6 mV (58.7 before). At -15 dBm the gain at ss_cold is 0.23 dB under its
  small-signal value, so both devices hold saturation with the swing at -18 dBm.
- Left open: NF is 0.03 dB worse at ff_hot and 0.06 dB at ss_low_hot_1v62, 0.15 to 0.18 dB at
  the high-resistor corners (entry 59). Levers not taken here: the 0.7 mW freed at tt into the
  CS stage; a pad nearer 12 um (the CG's drain lagging the CS's by nearly 5 ps at tt); R_SRC at
  67.6 um (Rin 65.3 ohm at ss_hot, 0.01 dB).

## The output stage with half the noise

### 63. Output: each output's sink driven from the opposite drain
- Seen: at ss, 85 C, 1.62 V with low passives the followers and sinks carried 0.389 of the noise
  factor at code 7 (followers 0.269, sinks 0.100, R_G 0.007, their gate resistors and C_F feeds
  0.012), against 0.20; NF there 4.669 dB. Entry 48 found no size of the native follower with its
  L = 2 um sink that pays.
- Fix: each output's sink is an nfet_01v8 of 30 fingers, 1 um by 0.15 um, whose gate is coupled
  from the opposite drain through its own C_X (one 20 um MIM, 0.8 pF) and biased from vbsf through
  R_X (40 kohm, R_G's geometry). The drains swing in antiphase, so the sink adds its gm to the
  follower's: the stage's noise on its drain falls from about 4kT·γ/gm_f toward
  4kT·γ/(gm_f + gm_s), and the CG's noise, common to both drains, still cancels. The followers go
  from four devices to three: with the sink's gm added, the fourth loaded the drain more than it
  took off the noise (entry 64). The vbsf leg carries 100 uA into a two-finger copy of the sink
  (W = 2 um, L = 0.15 um): the sinks carry 1.74 mA at tt, as the L = 2 um sinks did.
- Drawn: each follower cell holds the sink of the opposite output under its followers, R_X beside
  them, and C_X above them, its top plate bridged in met4 to C_F's, so the sink hangs on the drain
  that drives it without a long wire on a drain or a gate. The sinks' drains, current sources,
  cross to their outputs on two met4 buses over the bottom edge (559 um, 18.5 and 15.2 ohm). The
  annotation carries both C_X feeds (0.78 ohm), both buses and the sinks' gate resistance (14.4
  ohm: the gx riser, cuts, bars, and each finger's poly from its one contact). The outcs pad is
  gone. DRC and LVS clean (`signoff run signoff/osabalna_core.toml --only drc,lvs`); the core is
  589.2 x 188.1 um.
- Figures, `signoff sim signoff/osabalna.toml BENCH --corner C --samples 0` and the same with
  `signoff/crossings.toml`, on the annotated extraction of 7474774 (before) and of c0e143a
  (after); each figure the worst over the corner's window, with its code; the share summed over
  the output stage's devices in the run's noise_terms at that code:

  | bench, corner | figure | before | after |
  |---|---|---|---|
  | noise, ss_low_hot_1v62 | NF dB (code) | 4.669 (7) | 4.434 (7) |
  | noise, ss_low_hot_1v62 | output stage's share | 0.389 | 0.242 |
  | noise, ss_low_hot_1v98 | NF dB | 4.547 (CI) | 4.336 (7) |
  | noise, ff_low_hot_1v62 | NF dB | 4.591 (CI) | 4.297 (4) |
  | noise, ff_hot | NF dB (code) | 4.464 (4) | 4.203 (4) |
  | noise, ff_hot | output stage's share | 0.357 | 0.191 |
  | ac, tt | gain dB (code) | 18.84 (3) | 22.67 (3) |
  | ac, tt | imbalance at c_nom = 4, dB | 0.010 | 0.045 |
  | ac, tt | imbalance at codes 0 and 15, dB | 1.307, -1.462 | 0.414, -0.371 |
  | ac, tt | tau_diff ps, worst (code) | -1.39 (3) | -2.83 (7) |
  | ac, tt | phase deg | 180.80 | 180.32 |
  | ac, ss_cold | load_vov_mv | 301.1 | 298.8 |
  | ac, ss_cold | gain dB, phase deg | 20.30, 181.86 | 23.85, 180.47 |
  | ac, ss_hot | gain dB, phase deg | 19.03, 181.89 | 22.97, 180.49 |
  | ac, ff_hot | gain dB, phase deg | 17.50, 179.94 | 21.80, 180.27 |
  | sparam, ss_hot | S11 dB (code) | -8.192 (7) | **-8.055** (7) |
  | sparam, ss_hot | Rin ohm, RFIN pF at 915 MHz | 58.33, 2.405 | 60.19, 2.382 |
  | sparam, ff_high_hot_1v62 | S11 dB | -7.619 (CI) | -7.459 (3) |
  | power, tt | p_active_mw | 24.03 (CI) | 24.02 |
  | p1db, ss_hot | ip1db_dbm | -11.65 (CI) | -12.96 |
  | wakeup, ss_hot | t_wake_ns, gain_final_db | 124.6, 19.02 (CI) | 144.3, 22.96 |
  | pd, ff_hot | i_pd_ua | 0.0898 (CI) | 0.0922 |
  | trim, tt, 50 samples | codes chosen (dies) | 3 (7), 4 (30), 5 (12), 6 (1) (entry 56) | 3 (1), 4 (18), 5 (27), 6 (4) |
  | trim, tt, 50 samples | trimmed imbalance, phase | | 0.032 dB at most, 180.17 to 180.53 deg |
  | trim, ss_low_hot_1v62, 50 samples | codes chosen (dies) | 7 (5), 8 (17), 9 (12), 10 (12), 11 (3), 12 (1) (entry 56) | 7 (1), 8 (3), 9 (7), 10 (17), 11 (12), 12 (9), 13 (1) |
  | trim, ss_low_hot_1v62, 50 samples | trimmed imbalance, phase | | 0.064 dB at most, 179.73 to 180.19 deg, none out of range |
  | model, tt | model_gain, dB | | **4.07** |

  (CI: the CI run of 052738d, the same circuit as 7474774.)
- Costs. Each output now mixes both drains, so a trim code moves the outputs' imbalance about 0.28
  as far as it moves the drains': the 16 codes span 0.79 dB at the outputs against 2.77 dB. The
  search still finds the drains' balance where the two output stages match, but a mismatch
  between them moves the code 3.6 times as far as before. S11 at ss_hot loses 0.14 dB, through
  Rin, not the capacitance (entry 65). The gain rises 3.8 dB and P1dB falls 1.3 dB. The model
  composes OUTP from the CG path alone and OUTN from the CS path alone, so model_gain misses:
  model/ needs the cross term (each output a·v(own drain) - b·v(opposite drain)) and its carve the
  C_X links.
- Balance: at c_nom the drains now stand 0.13 dB apart at tt (the CG path gains with less
  capacitance on outcg; the ac deck of the tt run folder rerun with v(outcg)/v(outcs) printed:
  +0.134 dB at code 4, -0.068 dB at code 5), and the outputs 0.045 dB, so the typical die trims
  near code 4.7; at ss with low passives the dies now choose codes about one higher, up to the
  window's top (13). R_CS 1.016 times longer (about 59.9 um) would put the drains back at code 4,
  and adds about 1.2 ps to tau_cs (tau_diff at code 4 is -1.38 ps without any pad).

### 64. Output: the cross-driven sink tried on copies of the extraction
- How tried: on copies of the run folders of 7474774 (noise at ss_low_hot_1v62 at code 7, sparam
  at ss_hot over codes 4 to 7, ac at tt), the 16 L = 2 um sink fingers taken out and the new
  sinks, C_X (0.8 pF), R_X (40 kohm) and wiring estimates (15 fF on each sink gate, 10 fF more on
  each drain, 40 fF on each output) put in, each folder rerun by ngspice. The share here counts
  the followers, sinks, R_G and R_X (without the feeds and gate resistors: 0.377 as drawn).

  | change | sink current, tt | NF dB | share | S11 ss_hot | imbalance c0, c15 at tt |
  |---|---|---|---|---|---|
  | as drawn, L = 2 um sinks on vbsf | 1.74 mA | 4.669 | 0.377 | -8.192 | 1.307, -1.462 |
  | L = 0.15 um sinks on vbsf, no cross | 1.74 mA | 4.798 | 0.469 | -8.195 | 1.235, -1.489 |
  | cross, 64 um in 4 um fingers | 2.27 mA | 4.413 | 0.182 | | 0.133, -0.104 |
  | cross, 24 um in 4 um fingers | 2.31 mA | 4.377 | 0.195 | | 0.522, -0.480 |
  | cross, 30 um in 1 um fingers, four followers, pad kept | 1.74 mA | 4.439 | 0.232 | -8.070 | 0.442, -0.378 |
  | cross, 45 um | 1.82 mA | 4.436 | 0.222 | | 0.312, -0.256 |
  | cross, 60 um | 1.89 mA | 4.440 | 0.216 | | 0.229, -0.190 |
  | cross, 30 um, three followers, no pad (drawn) | 1.73 mA | 4.410 | 0.223 | -8.086 | 0.387, -0.359 |
  | cross, 30 um, two followers, no pad | 1.71 mA | 4.410 | 0.225 | -8.110 | 0.311, -0.271 |
  | cross, three followers, 14, 20, 24 um | 1.59 to 1.69 mA | 4.446, 4.427, 4.419 | 0.248, 0.235, 0.229 | -8.128, -8.110, -8.099 | |

- A short sink on vbsf alone is noisier than the long one; driven from the opposite drain it pays.
  More sink gm takes the share lower but flattens the trim: at 64 um the 16 codes move the outputs
  by 0.24 dB, and a sink as strong as the follower would leave the trim nothing. 0.20 is reached
  only with more current (2.3 mA a sink, 2 mW more) or with the trim nearly flat; at 1.74 mA a
  sink the share stays near 0.22 on the copies and 0.24 drawn. Two followers keep the NF of three
  but leave tau_cs 5.6 ps over tau_cg with no pad at all; three keep -1.4 ps.
- Kept: 30 um, three followers, no pad, 1.74 mA, drawn as entry 63.

### 65. Output: why the cross-driven sink costs S11
- Seen: S11 at ss_hot -8.192 to -8.055 dB, while the RFIN capacitance falls (2.405 to 2.382 pF)
  and Rin rises (58.3 to 60.2 ohm); at ff_high_hot_1v62 -7.619 to -7.459 dB.
- Cause: the P output's gain from outcg rises from 0.78 to 1.17 (tt, code 4), with its lag from
  2.5 to 4.9 deg, so the followers' gate-source capacitance, seen through C_F, draws current
  out of outcg: less capacitance and a small negative conductance on the CG's drain. The CG's input
  conductance falls with the drain's impedance (entry 47), so Rin rises. With the cross on the P
  output only S11 reads -8.007 dB; on the N output only (its sink's gate a load on outcg) -8.244
  dB. A 10 kohm resistor from outcg to VDD, as a probe only, gives -8.208 dB back.
- Tried, on the copies: a capacitor from each drain to the opposite output (40 and 60 fF) gives
  -8.167 and -8.232 dB, but NF at ss_low_hot 4.467 and 4.482 dB, since it feeds the outputs' noise
  back onto the drains; 12.5 and 25 fF from outcg to VDD give -8.081 and -8.093 dB; fewer
  followers or less sink (entry 64) give at most -8.128 dB. Not kept.
- Left: S11 stays 0.14 dB short of where it stood; the lever is the CG's output conductance (a
  cascode over the CG takes the drain's impedance off RFIN, entry 50), the CG work's.

## The model after the cross-driven output stage

### 66. Model: each output composed from one drain
- Seen: with each output's sink driven from the opposite drain (entry 63), the model read 18.730
  dB at tt against the transistors' 22.803 dB: model_gain 4.073 dB against 0.5.
- Cause: the model gave OUTP the CG path alone and OUTN the CS path alone, and the carve moved only
  the devices that join a drain to a follower's gate (by the gate's net name), so each C_X stayed
  on its drain in the block decks and the sink's part of each output was never measured.
- Fix: the carve now finds the output stage from the outputs, through every device but the wiring
  capacitors, stopping at the core's other ports and at the drains, and moves every device that
  joins a drain to it: the C_F and C_X feeds and the drain's wiring to either cell or output (six
  devices a drain on the extraction). A series device inside a stage, such as a cascode over the
  CG, stays with its stage. The blocks deck drives the output stage from each input alone and
  measures both drains' impedance matrix; the fit composes each output's part from each drain at
  every frequency, fits one pole to each output's sum, and shares its transconductance between
  the two paths along the sum's phase at 915 MHz. The model gives OUTP gm_p_cg + gm_p_cs·trim and
  OUTN gm_n_cs·trim + gm_n_cg.
- Figures, `signoff sim signoff/osabalna.toml model --corner C --samples 0` on the annotated
  extraction of de755b7 (before) and of 8cebd7e (after):

  | corner | model_gain dB, before | after | OUTP's share from the CS drain | OUTN's share from the CG drain |
  |---|---|---|---|---|
  | tt | 4.073 | 0.0048 | 0.378 | 0.340 |
  | ss_hot | | 0.0133 | 0.392 | 0.331 |
  | ss_cold | | 0.0049 | 0.351 | 0.326 |
  | ff_cold | | 0.0011 | 0.362 | 0.342 |
  | ff_hot | | 0.0037 | 0.404 | 0.369 |

- The trim: from tt's fitted parameters, codes 0 and 15 move the model's output imbalance by
  +0.379 and -0.429 dB from c_nom, while they move the drains by 1.338 and -1.526 dB; the
  transistors' outputs move +0.369 and -0.416 dB (entry 63).
- The planted trim3 fault (the macro at code 12, the model fitted at c_nom), the same bench on a
  copy of the project with tests/cases/faults/trim3_tied_high.patch applied: model_gain 0.6573 dB
  at tt (macro 23.455 dB, model 22.798 dB), 0.6965 at ss_hot, 0.7571 at ss_cold, 0.5147 at
  ff_cold and 0.5549 at ff_hot, so the row fails under it at every corner, though by only 0.015 dB
  at ff_cold, where R_unit is smallest (39 ohm) and the code moves the gain least.
- The schematic, `--schematic` at tt: the carve moves C_F and C_X of each cell off its drain, and
  model_gain reads 0.0023 dB.

### 67. Model: the drains' impedance matrix was read transposed
- Seen: the first run of the composition gave 22.689 dB at tt, 0.11 dB under the transistors;
  the blocks deck with its cut joined again by 1 uohm resistors gave 22.8025 dB, the macro's figure,
  so the loss lay in the composition, not in the block decks.
- Cause: the fit put the CS drain's own impedance where the CG drain's current shows on the CS
  drain, and the other way round (0.9 ohm one way, 0.004 ohm the other at 366 MHz).
- Fix: each column of the matrix is one test current's run. Composed 22.8033 dB against 22.8025
  dB; a bench test with a one-way cross impedance now fails if the matrix is transposed.

## The trim range at every pairing

These three entries were worked on the design before the CG's cascode and the cross-driven
sinks (entries 57 and 63), on a branch that was not merged: the cascode takes away the cause
that entry 68 found, and entry 71 gives the range of the merged design. The array and the CS
replica stay as they were (n0 = 8, a 33 ohm unit, c_nom = 4, the replica a scaled unit).

Runs of this part: `signoff sim CONFIG codesweep --corner C --samples 0 --at vdd=1.8 --at temp=27`
at the five pairings (tt; ss_hot for ss with high passives; ss_low_hot_1v62 of crossings.toml;
ff_hot for ff with low passives; ff_high_hot_1v62), and `signoff sim CONFIG trim --corner C
--samples 50 -j 2` at the same corners, on the annotated extraction of the commit or netlist
named. A die's room at an end is the nominal sweep moved by the die's own reading at code 8 (the
search's first, at the tester's condition), as in entry 53: above code 15 it is -(nominal at 15 +
the die's offset), below code 0 the nominal at 0 + the die's offset; the worst die of the 50 sets
each end.

### 68. Trim: why ss with low passives wants so strong a CS path
- Seen: at the tester's condition the nominal die balances at code 4.05 at tt, 4.34 at ss with
  high passives, 8.73 at ss with low passives, 4.71 at ff with low passives and 2.67 at ff with
  high passives (codesweep, commit 7474774).
- How measured: the ac bench at 1.8 V and 27 C at each process (tt, ss, ff) with typical, low
  and high passives, in a work configuration of those nine corners, its per-path gains at code 4
  (gain_cg_db_c4, gain_cs_db_c4); then the operating point of one of the CG's 32 fingers and one
  of the CS's 200 from the same decks.

  | process | passives | CG path dB | CS path dB | imbalance dB |
  |---|---|---|---|---|
  | tt | typical | 12.951 | 12.941 | +0.010 |
  | tt | low | 12.228 | 11.887 | +0.340 |
  | tt | high | 13.555 | 13.826 | -0.272 |
  | ss | typical | 13.234 | 12.863 | +0.371 |
  | ss | low | 12.465 | 11.747 | +0.718 |
  | ss | high | 13.881 | 13.797 | +0.084 |
  | ff | typical | 12.573 | 12.715 | -0.142 |
  | ff | low | 11.897 | 11.768 | +0.128 |
  | ff | high | 13.130 | 13.490 | -0.360 |

- Cause: two terms that add at ss with low passives, both from the CG's output resistance, not
  from the array. A CG finger's gds is 41.8 uS at tt and 35.4 uS at ss (its gm 0.679 and 0.664
  mS), so the CG's 32 fingers have only 748 ohm of output resistance at tt and 883 ohm at ss
  against R_CG's 414 ohm. The CG path's gain follows (1 + (gm + gmb)·ro)·R_CG/(ro + R_CG): slow
  process raises it 0.28 dB (the CS path loses 0.08 dB), and the passives move it as R_CG∥ro,
  1.33 dB from low to high against the cascoded CS path's 1.94 dB, which follows R_CS less what
  its own Rdeg takes back. The two terms add to +0.71 dB at ss with low passives and to -0.37 dB
  at ff with high ones.
- Which part should move: the CG's output resistance takes out both terms at their root (a
  longer CG or a cascode over it, entries 49 and 50, both of which cost NF as they stand). The
  array alone cannot hold the spread (entry 69); the CS bias can follow it.

### 69. Trim: the array and the CS replica resized for the range
- Seen: the three codes above the worst die at ss with low passives gave about 0.25 dB against
  the 0.4 dB owed (entry 56).
- Tried, in order (codesweep at the five pairings; dies from trim runs of 50 samples at ss with
  low passives and ff with high passives; a step is the largest over the five nominal sweeps):

  | design | netlist | tt balances at | ss low: code 15, worst die, room | ff high: code 0, worst die, room | largest step |
  |---|---|---|---|---|---|
  | n0 8, 33 ohm unit, 100 um switch, c_nom 4 | 7474774 | 4.05 | -0.538, +0.31 (entry 53), 0.22 | +0.979, -0.28 (entry 53), 0.70 | 0.455 |
  | n0 8, 30.0 ohm, 250 um switch, c_nom 3, replica still at code 4 | copy of 7474774 | 3.29 | -0.636 | +0.801 | 0.429 |
  | the same, replica at code 3 | copy of 7474774 | 3.01 | -0.693, +0.357, 0.34 | +0.744, -0.143, 0.60 | 0.430 |
  | n0 7.25, 26.6 ohm unit of 19 um poly, 210 um switch, c_nom 3 | drawn | 2.65 | -0.761, +0.450, 0.31 | +0.652, -0.139, 0.51 | 0.460 |
  | the same, 420 um switch | copy | 2.63 | -0.770, 0.32 | +0.659, 0.52 | 0.444 |
  | the same with 210 um, replica's source half nfet | drawn | 2.69 | -0.811, 0.36 | +0.711, 0.57 | 0.459 |
  | the same, replica's source all nfet | f83a410 | 2.64 | -0.969, +0.435, 0.53 | +0.831, -0.176, 0.66 | 0.458 |
  | n0 8 array of 7474774, replica's source all nfet | copy of 7474774 | 4.02 | -0.729, 0.29 | +1.146, 0.97 | 0.454 |
  | n0 7.25 with a 100 um switch, replica all nfet (kept) | this commit | 2.69 | -0.907, +0.358, 0.55 | +0.750, -0.148, 0.60 | 0.463 |

  The die offsets of a row without its own run are those of the row above it.
- Why the array alone falls short: the room above code 15 at ss with low passives is set by how
  far Rdeg(15) lies under Rdeg at the typical balance, (n0 + 15)/(n0 + c_nom), and Gm never
  exceeds gm; a smaller n0 raises it but makes the first step larger, and at n0 = 7 the first
  step at ss with high passives nears 0.5 dB. With the dies' spread of 0.55 to 0.70 dB at ss with
  low passives and the nominal die at code 6.3 to 8.7, the best the array gave was about 0.3 dB.
  A larger switch takes less of the unit, so the unit follows the poly's corner and the pairings
  draw closer, but by little (0.06 dB from 100 to 210 um, 0.01 dB more at 420 um).
- Fix: the CS replica's source (40 x Rdeg(c_nom), which sets the CS current) is one nfet on VDD
  of the array switch's length, 104 ohm at tt, no longer a scaled unit of poly. Its resistance
  rises at slow process and does not fall with low passives, so the CS current rises where the
  CG path gains. biasdc `--schematic --at c_nom=3`, CS current at 1.62 V: 8.08 mA at tt (8.08
  at 1.98 V), 8.06 at ss_hot, 7.57 at ss_cold, 7.79 at ff_cold, 8.63 at ff_hot; with the scaled
  unit 7.92 (8.16), 7.96, 7.86, 7.87 and 8.01. Neither change alone holds the range: the array of
  7474774 with this replica leaves 0.29 dB above its worst die at ss with low passives, the new
  array with the old replica 0.31 dB.
- Chosen on that branch, not merged: n0 = 7.25 as eight base units, each 29/32 of a trim unit (19 x 6.44 um of poly against
  the trim unit's 19 x 5.37 um, the same 100 um switch), a trim unit of 26.6 ohm at tt (heads 5.3
  ohm, under a fifth of it), c_nom = 3, and the replica's nfet. The typical die balances at code
  2.69, -0.09 dB at c_nom. The array is drawn again (layout/cs_stage.tcl: 25 columns on a 11.25
  um pitch instead of 11.1, 19 um wide resistors, the heads moved out with each resistor's
  length); DRC and LVS clean (`signoff run signoff/osabalna_core.toml --only drc,lvs`), core
  592 x 191 um against 588 x 188 um, the unit's strap spread 0.16 to 0.38 ohm (0.15 to 0.38).
  benches/fixture.spice still sets c_nom = 4, so the benches that check it stop until it reads 3.
- Range on this commit, every pairing with its own 50 dies (codesweep and trim as above):

  | pairing | nominal at 0, 3, 15 (dB) | dies about the nominal at 8 | room below 0 | room above 15 | largest step | codes chosen (dies) | window |
  |---|---|---|---|---|---|---|---|
  | tt, typical | +0.960, -0.089, -1.699 | -0.182 to +0.370 | 0.78 dB | 1.33 dB | 0.418 | 2 (16), 3 (31), 4 (3) | 2 to 5 |
  | ss, high | +1.226, +0.057, -1.779 | -0.182 to +0.362 | 1.04 dB | 1.42 dB | 0.463 | 3 (40), 4 (9), 5 (1) | 3 to 6 |
  | ss, low | +1.400, +0.476, -0.907 | -0.197 to +0.358 | 1.20 dB | 0.55 dB | 0.370 | 4 (1), 5 (22), 6 (21), 7 (5), 8 (1) | 3 to 9 |
  | ff, low | +0.864, -0.024, -1.345 | -0.160 to +0.351 | 0.70 dB | 0.99 dB | 0.357 | 2 (8), 3 (34), 4 (7), 5 (1) | 2 to 6 |
  | ff, high | +0.750, -0.326, -1.969 | -0.148 to +0.293 | 0.60 dB | 1.68 dB | 0.428 | 1 (1), 2 (46), 3 (3) | 0 to 4 |

  Every sweep is monotonic. That branch set its windows from these runs by the rule of entry 52.

### 70. Trim: what the range cost elsewhere
- Before: the CI run of 052738d (entries 56 and the README). After: `signoff sim
  signoff/osabalna.toml noise|sparam --corner ff_hot|ss_hot` and `signoff sim
  signoff/crossings.toml noise|sparam --corner ss_low_hot_1v62|ff_high_hot_1v62`, and the trim
  runs of entry 69, on the annotated extraction of this commit with its windows.

  | figure | before | after |
  |---|---|---|
  | NF ff_hot, worst over the window | 4.464 dB (code 4) | 4.462 dB (code 2) |
  | NF ss_low_hot_1v62 | 4.670 dB (code 7) | 4.692 dB (code 3) |
  | S11 ss_hot | -8.192 dB (code 7) | -8.162 dB (code 6) |
  | S11 ff_high_hot_1v62 | -7.618 dB (code 3) | -7.544 dB (code 4) |
  | trimmed imbalance, 50 dies, tt | | 0.007 to 0.145 dB |
  | trimmed imbalance, ss_hot | up to 0.42 dB | 0.291 to 0.589 dB |
  | trimmed imbalance, ff_hot | | 0.075 to 0.321 dB |
  | trimmed imbalance, ss_low_hot_1v62 | | 0.086 to 0.327 dB |
  | trimmed imbalance, ff_high_hot_1v62 | | 0.068 to 0.448 dB |
  | phase over those runs | 178.8 to 183.9 deg | 178.5 to 184.0 deg |
  | power at tt, at c_nom | 24.03 mW | 24.04 mW (`power --at c_nom=3`) |

- At equal Rdeg the drawn array leaves S11 where it was (ss_hot at 2.4 ohm: -8.223 dB before,
  -8.221 dB after; with the 210 um switch of f83a410 -8.181 dB, its CS gate feed 21.6 um longer).
  The losses come from where the dies now sit: the nfet replica moves the CS current with the
  corner and the dies follow with Rdeg, so at ff with high passives they take codes 1 to 3 at
  less Rdeg (a larger CS input capacitance), and at ss with low passives codes 4 to 8 at more
  Rdeg (its noise); a window's extra code past a lone die adds to both. The CS current also
  follows temperature now (8.63 mA at ff_hot against 8.08 at tt), while the code is frozen at
  27 C, so the trimmed imbalance at ss_hot grows from 0.42 to 0.59 dB, inside the 1 dB row.
- Left open: the NF and S11 rows at the crossings were missed before and stay missed, 0.02 and
  0.07 dB further. A CG with more output resistance (entries 49 and 50) would take the cause
  away, and the replica could then copy the array's unit again.

## The merged design: CG cascode, cross-driven sinks, c_nom 6

### 71. The merged design balanced again, and its windows
- Seen: with the CG's cascode (entries 57 to 62) and the cross-driven sinks (entries 63 to 65)
  together, and no outcs pad, the CG's drain lagged the CS's by 19.5 ps at worst over the tt
  window, and the typical die balanced near code 4.8 (ac at tt on the merged extraction, without
  the pad and with it at 10 um).
- First balance: the outcs pad back at 9.6 um and R_CS 60.2 um: 0.005 dB at code 4 at tt. The
  dies then chose codes 3 to 5 at tt and at ss with low passives (50 samples a pairing), and the
  16 ends (`make range-short`) met every limit but NF at ss_low_hot_1v62: 4.523 dB at code 3,
  4.481 dB at code 4 (commits b953233 and 2689add). NF there falls 0.03 to 0.05 dB a code.
- Cause: at the balance Gm·R_CS is fixed, so a shorter R_CS asks for a larger Gm and so less
  Rdeg: the Rdeg term falls with Rdeg, and the R_CS term as 1/R_CS at a fixed Gm·R_CS. The dies
  ran low in the range, at the most degeneration.
- Fix, in two steps: c_nom = 6 with R_CS 57.6 um, the CS replica copying Rdeg(6) (one array unit
  at 0.35 of its width, W = 5.6 um, 16 contacts a head, its switch 35 um); then R_CG and R_CS both
  9 % longer (45.2 to 49.4 um and 57.6 to 63.6 um, 380 to 414 ohm and 96 to 105 ohm), which
  lowers both resistors' noise terms at the same balance, and the outcs pad at 10.2 um for the
  drains' time constants. NF at ss_low_hot_1v62 at code 3: 4.557 dB after the first step, 4.465
  dB after the second (`signoff sim signoff/crossings.toml noise --corner ss_low_hot_1v62`,
  commits 4d966c0 and 73cbec4 before its pad and R_CS trim).
- Headroom, biasdc `--schematic` at 1.62 V: at ss_hot the CS keeps 164 mV and its cascode 143 mV
  over Vdsat, the CG 147 mV and its cascode 266 mV, the least bias cascode 64 mV; at ss_cold 190,
  318, 214 and 409 mV, the least bias cascode 133 mV. vgcg 1.246 V at ss_cold.
- The CG's current moves 5.9 % at ss_hot and 6.5 % at ss_cold from 1.62 to 1.98 V (biasdc
  dep_cg_pct), against 2.9 to 3.2 % for its replica's leg: its cascode's gate is VDD, so the
  CG's drain follows the supply, and its short channel passes that on. Every bias leg stays within
  3.2 %. The rows at both supplies carry the effect.
- Balance at tt on commit 73cbec4 (ac at tt): 0.009 dB at code 6; tau_diff from +2.42 ps at
  code 3 to -1.25 ps at code 9. Power at tt 23.24 mW. At ss_hot RFIN carries 1.90 to 2.06 pF at
  915 MHz over the 16 codes with Rin 64.1 to 65.7 ohm (sparam), against 2.41 pF and 58 ohm before.
- Windows, from `signoff sim CONFIG trim --corner C --samples 50` at each pairing on that commit,
  by the rule of entry 52 (commit 73cbec4; the windows went in with eb49fa1):

  | pairing | run at | codes chosen (dies) | window |
  |---|---|---|---|
  | tt, typical | tt | 5 (16), 6 (20), 7 (13), 8 (1) | 5 to 9 |
  | ss, high | ss_hot | 7 (5), 8 (19), 9 (14), 10 (11), 11 (1) | 7 to 12 |
  | ss, low | ss_low_hot_1v62 | 4 (3), 5 (17), 6 (17), 7 (12), 8 (1) | 3 to 9 |
  | ff, low | ff_hot | 3 (3), 4 (19), 5 (16), 6 (11), 7 (1) | 2 to 8 |
  | ff, high | ff_high_hot_1v62 | 7 (2), 8 (13), 9 (18), 10 (6), 11 (9), 12 (2) | 6 to 13 |

  The windows are wider than before: each output now carries both drains, so a code moves the
  outputs about 0.28 as far as the drains, while a die's mismatch between the two output stages
  moves them one to one.
- The whole range on commit eb49fa1 with these windows (`make range-short`), each figure the worst
  over the end's window, with its code:

  | end | gain dB | NF dB | S11 dB |
  |---|---|---|---|
  | ff_high_cold_1v62 | 24.09 (6) | 2.527 (6) | -9.610 (13) |
  | ff_high_cold_1v98 | 24.74 (6) | 2.488 (6) | -9.872 (13) |
  | ff_high_hot_1v62 | 23.13 (6) | 3.796 (6) | -8.415 (13) |
  | ff_high_hot_1v98 | 23.82 (6) | 3.695 (6) | -8.745 (13) |
  | ff_low_cold_1v62 | 21.91 (2) | 2.886 (2) | -10.069 (8) |
  | ff_low_cold_1v98 | 22.52 (2) | 2.821 (2) | -10.304 (8) |
  | ff_low_hot_1v62 | 20.93 (2) | 4.284 (2) | -8.923 (8) |
  | ff_low_hot_1v98 (ff_hot) | 21.58 (2) | 4.156 (2) | -9.271 (8) |
  | ss_high_cold_1v62 (ss_cold) | 24.40 (7) | 2.624 (7) | -9.981 (12) |
  | ss_high_cold_1v98 | 24.87 (7) | 2.588 (7) | -10.193 (12) |
  | ss_high_hot_1v62 (ss_hot) | 23.19 (7) | 3.942 (7) | -8.640 (12) |
  | ss_high_hot_1v98 | 23.79 (7) | 3.855 (7) | -9.025 (12) |
  | ss_low_cold_1v62 | 21.97 (3) | 2.993 (3) | -10.225 (9) |
  | ss_low_cold_1v98 | 22.48 (3) | 2.925 (3) | -10.403 (9) |
  | ss_low_hot_1v62 | 20.84 (3) | 4.469 (3) | -9.019 (9) |
  | ss_low_hot_1v98 | 21.39 (3) | 4.338 (3) | -9.351 (9) |

  Every limit holds at every end. The five corners of crossings.toml stay the worst: NF at
  ss_low_hot_1v62, ss_low_hot_1v98 and ff_low_hot_1v62, the least gain at ss_low_hot_1v62 and
  ff_low_hot_1v62, S11 at ff_high_hot_1v62 and ff_high_hot_1v98 (ss_high_hot_1v62 is the lock's
  ss_hot). At the five lock corners NF is at most 4.156 dB (ff_hot) and S11 at most -8.640 dB
  (ss_hot), inside the design's targets of 4.3 and -8.3 dB.

### 72. The trim range at the outputs
- Seen: the codesweep of the nominal die at 1.8 V and 27 C, moved by each die's own reading at
  code 8 (entry 53's method), on commit eb49fa1 with the 50 samples a pairing of entry 71:

  | pairing | nominal at 0, 6, 15 (dB) | dies about the nominal at 8 | room below 0 | room above 15 | largest step |
  |---|---|---|---|---|---|
  | tt, typical | +0.469, +0.009, -0.274 | -0.086 to +0.074 | 0.383 | 0.199 | 0.110 |
  | ss, high | +0.687, +0.144, -0.193 | -0.084 to +0.066 | 0.604 | 0.128 | 0.129 |
  | ss, low | +0.439, +0.001, -0.262 | -0.087 to +0.078 | 0.352 | 0.184 | 0.106 |
  | ff, low | +0.318, -0.041, -0.258 | -0.091 to +0.072 | 0.228 | 0.186 | 0.088 |
  | ff, high | +0.547, +0.131, -0.122 | -0.074 to +0.054 | 0.473 | 0.067 | 0.100 |

- Cause: each output carries both drains, so the 16 codes span only 0.58 to 0.88 dB at the
  outputs, and 0.4 dB at each end cannot hold at any pairing. Every step is at most 0.13 dB and
  the sweeps are monotonic; the dies' whole spread at the outputs is about 0.17 dB.
- Left open in signoff/pending: the range above the worst die at ff with high passives is 0.067 dB
  at the outputs, 0.24 dB at the drains. A die beyond it would stop at code 15 with its excess
  left as imbalance.

### 73. The model bench's wake-up window was short at ss_hot
- Seen: in the CI run of a398dd4 the model bench stopped at ss_hot: "wake_bias run: the drains'
  tone ends -0.771 dB from its AC value; the window is too short". model_gain had no value there,
  and the planted trim3 fault could not be judged, so both the spec and the faults group failed.
  The other four corners read 0.0045 to 0.0148 dB. CI took 1,490 s.
- Cause: the blocks' wake-up run read its final value 230 ns after EN. At ss_hot the CS gate's
  release from the fast-start leaves a tail that R_B·C_C (300 ns) takes off, and the wake-up row
  reads 146 ns there in the same run.
- Fix: the window is 400 ns. `signoff sim signoff/osabalna.toml model --corner ss_hot` on the
  extraction of ead9be1: model_gain 0.0303 dB, t_wake_blocks_ns 140.98, the wake_bias run 38.7 s.
- Left open: the schematic run of ead9be1 wakes in 318 ns at ss_hot (146 ns on the extraction),
  past the 300 ns budget though inside the 500 ns row, and its model bench still stops there at
  400 ns (-0.832 dB). Why the schematic's tail is so much longer was not traced.
