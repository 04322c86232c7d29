# osabalna: review table

The findings of the plan's design review (R1 to R11) and of its second review (cases 1 and 2),
each with the test or run that covers it in this project and its state now. "Run" names the
command; the figures quoted are those of the signoff run named in the README unless the line names
another.

## Design review of the plan

| finding | covered by | state now |
|---|---|---|
| R1. The trim range was one-sided about code 8 | `benches/codesweep.sp` (imbalance at each of the 16 codes, range each side of c_nom, largest step, monotonic), run by `make review` at every corner; the pre-trim spread over the 50 samples from the trim bench (row imbalance_pretrim) | Fixed in the array: n0 = 8, R_unit = 33 ohm, c_nom = 4 (design notes 6). See below for the figures of the current run. |
| R2. The balance equation left out the C_C divider | `benches/ac.sp` prints k_div = \|v(gcs)/v(rfin)\| and each path's gain (gain_cg_db, gain_cs_db) at every corner | Built: R_CS is sized for k·Gm·R_CS = gmCG·R_CG with the simulated k (0.92 to 0.94). |
| R3. The CS input capacitance broke either the divider or S11 | `benches/ac.sp` (k_div) and `benches/sparam.sp` (s11_max_db, cin_915_pf: RFIN's capacitance, pad included) at every corner | Built: the CS is cascoded, W = 700 um at 8 mA, C_C = 12 pF. The CS gate's own admittance is not printed by a bench of its own; k and RFIN's capacitance stand for it. |
| R4. The CS replica did not set the CS current | `benches/biasdc.sp` (I(M_CS)/(N·I_rep) at 1.62 and 1.98 V) | See the bias rows below. |
| R5. The followers sat below the load's on-level at ss_cold | `benches/ac.sp` (vout_p_dc, vout_n_dc, vgs_sfp, vgs_sfn, load_vov_mv at every corner), row load_on; `benches/p1db.sp` at ss_cold | Fixed with native followers biased at VDD - 0.4 V (design notes 3). |
| R6. The CG replica's feed leg had no headroom at ss_cold | `benches/biasdc.sp` at ss_cold (Vds - Vdsat of each bias device, the CG current at 1.62 and 1.98 V) | The CG runs at W = 160 um, 1.25 mA, R_SRC = 350 ohm: vgcg 1.21 V at ss_cold (design notes 5). |
| R7. Power-down left the reference's mirror leg conducting | `benches/pd.sp` at ff_hot, with a 0 V probe in each bias leg (row pd_current) | See the bias rows below. |
| R8. The fast-start ended before the node it protects had a steady input | `benches/wakeup.sp` at every corner (row wakeup), printing v(rfin), v(gcs) - v(vbcs) and the fast-start signal against time | See the bias rows below. |
| R9. "Equal drain capacitance" contradicted the phase condition | `benches/ac.sp` prints tau_cg_ps, tau_cs_ps and tau_diff_ps (each drain's time constant from its phase lag at 915 MHz); rows phase and phase_corners on the schematic | On the schematic the drains' time constants agree within 1 ps at tt. The padding of outcg from extraction waits for the drawn core (pending). |
| R10. Contact and wiring resistance are the size of Rdeg | `benches/rdeg.sp` (Rdeg at codes 0, c_nom and 15, R_unit, the switch's share) on the schematic | Built in the schematic: 44 contacts a head counted through the model's r. The layout script's printed contact counts and strap squares wait for the drawn core (pending). |
| R11. The noise budget undercounted three terms | `benches/noise.sp` with `benches/noise_post.tcl` (the eight largest terms of the noise factor, and their sum checked against the noise factor) at every corner | Built; the terms at tt and ss_hot are in the signoff run's logs. R_SRC is 350 ohm, not the 400 ohm asked (design notes 5). |

## Second review of the plan

| case | covered by | state now |
|---|---|---|
| 1. The trim bench re-trimmed at each supply and temperature, but a real die is trimmed once | `trim/bench.tcl`: the search runs at 1.8 V and 27 C with the corner's process and the sample's mismatch, the code is frozen, and imbalance and phase are measured at the corner's own supply and temperature; it checks in each run that the condition took effect and that both runs drew the same mismatch. Rows imbalance_trimmed and phase (50 samples at tt) and the project's imbalance_trimmed_corners and phase_corners (every corner). | Fixed. The drift after trim is now part of the figure; see the budget note below. |
| 2. Nothing failed sign-off when the outputs sat too low to turn the mixer switches on | `benches/ac.sp` withholds its gain figure when either output is less than 100 mV over the load switches' threshold; the project's row load_on judges the margin at every corner | Held for the plan (lvt follower at ss_cold: -4 mV); fixed with native followers (design notes 3). |

Drift in the imbalance budget: the architecture's 0.4 dB (half the largest step plus reading error)
holds at the tester's condition; between 27 C and the corners' temperatures and supplies the
balance drifts by the amounts the corner rows print (imbalance_trimmed_corners), which the budget
now carries.
