# osabalna: review table

The findings of the plan's design review (R1 to R11) and of its second review (cases 1 and 2),
each with the test or run that covers it in this project and its state now. "signoff run" is the
run the README names (`bash .ci/run` on a clean clone of commit 74934b1); "`make review`" is that
target run on the same circuit (commit 74934b1), whose benches no row uses, so `signoff run` does
not run them. Every figure here is on the schematic; nothing is drawn or extracted yet.

## Design review of the plan

| finding | covered by | state now |
|---|---|---|
| R1. The trim range was one-sided about code 8 | `benches/codesweep.sp` (imbalance at each of the 16 codes, range each side of c_nom, largest step, monotonic), run by `make review` at every corner; the pre-trim spread over the 50 samples from the trim bench (row imbalance_pretrim) | Fixed in the array: n0 = 8, R_unit = 33 ohm, c_nom = 4 (design notes 6). `make review`: over the five corners the range about c_nom is +1.22 to +1.50 dB (codes below) and -1.37 to -1.75 dB (codes above), the largest step 0.39 to 0.47 dB, every sweep monotonic. The 50 samples' pre-trim spread is at most 0.50 dB at tt, and the tester's search chose codes 2 to 5 over the corners and samples, never out of range (signoff run). |
| R2. The balance equation left out the C_C divider | `benches/ac.sp` prints k_div = \|v(gcs)/v(rfin)\| and each path's gain (gain_cg_db, gain_cs_db) at every corner | Built: R_CS is sized for k·Gm·R_CS = gmCG·R_CG with the simulated k (0.92 at tt). |
| R3. The CS input capacitance broke either the divider or S11 | `benches/ac.sp` (k_div) and `benches/sparam.sp` (s11_max_db, cin_915_pf: RFIN's capacitance, pad included) at every corner | Built: the CS is cascoded, W = 700 um at 8 mA, C_C = 12 pF. RFIN carries 2.04 pF at tt with the pad (cin_915_pf), over the plan's 1.8 pF: S11 is -9.5 dB at worst (ss_hot), inside the -8 dB limit, short of the -10 dB target. The CS gate's own admittance is not printed by a bench of its own; k and RFIN's capacitance stand for it. |
| R4. The CS replica did not set the CS current | `benches/biasdc.sp` (I(M_CS)/(N·I_rep) at 1.62 and 1.98 V) | Fixed with a cascoded CS replica that copies the cascode and a scaled array unit: `make review`, I_CS/(80·I_rep) = 1.00 to 1.02 at 1.62 and 1.98 V at every corner. |
| R5. The followers sat below the load's on-level at ss_cold | `benches/ac.sp` (vout_p_dc, vout_n_dc, vgs_sfp, vgs_sfn, load_vov_mv at every corner), row load_on; `benches/p1db.sp` at ss_cold | Fixed with native followers biased at VDD - 0.4 V (design notes 3): load_on's worst is 300 mV at ss_cold; P1dB at ss_cold -9.6 dBm (signoff run). |
| R6. The CG replica's feed leg had no headroom at ss_cold | `benches/biasdc.sp` at ss_cold (Vds - Vdsat of each bias device, the CG current at 1.62 and 1.98 V) | The CG runs at W = 160 um, 1.25 mA, R_SRC = 350 ohm (design notes 5): `make review`, vgcg 1.23 V at ss_cold and 1.24 V at ss_hot at 1.62 V; the least cascode margin at 1.62 V is 111 mV at ss_cold, 1 mV at ss_hot (a corner R6 does not name). The CG current itself moves 5.5 to 9.5 % from 1.62 to 1.98 V (its drain sits at VDD - I·R_CG, which the diode replica does not copy). |
| R7. Power-down left the reference's mirror leg conducting | `benches/pd.sp` at ff_hot (row pd_current). The product cells hold no sources, so each leg's probe is the saved drain current of its own series device (its EN switch or PMOS source device), as the bench's header says, not a 0 V source. | Fixed: every leg on the IREF diode's gate has its own EN switch; the legs carry at most 0.11 nA each at ff_hot. i_pd is 0.68 uA, nearly all the CG's subthreshold leakage (design notes 8): the 1 uA row is met, the 0.5 uA budget is not. |
| R8. The fast-start ended before the node it protects had a steady input | `benches/wakeup.sp` at every corner (row wakeup), printing v(rfin), v(gcs) - v(vbcs) and the fast-start signal against time | Fixed: the fast-start is timed by an IREF-derived current into a MIM capacitor and ends 143 to 183 ns after the EN edge (fs_end_ns), after RFIN has settled; t_wake 55 to 83 ns over the corners (signoff run). |
| R9. "Equal drain capacitance" contradicted the phase condition | `benches/ac.sp` prints tau_cg_ps, tau_cs_ps and tau_diff_ps (each drain's time constant from its phase lag at 915 MHz); rows phase and phase_corners on the schematic | On the schematic the drains' time constants differ by 2.4 ps at tt (ac bench) and the phase is 179.7 to 181.6 deg over the corners at the trimmed code (signoff run). The padding of outcg from extraction waits for the drawn core (pending: drawn_core). |
| R10. Contact and wiring resistance are the size of Rdeg | `benches/rdeg.sp` (Rdeg at codes 0, c_nom and 15, R_unit, the switch's share) on the schematic | Built in the schematic: 47 contacts a head (6.5 ohm of a 33 ohm unit) counted through the model's r; `make review`: Rdeg 4.14, 2.76 and 1.44 ohm at codes 0, c_nom and 15 at tt, the switch 16 to 26 % of a unit over the corners. The layout script's printed contact counts and strap squares wait for the drawn core (pending: drawn_core). |
| R11. The noise budget undercounted three terms | `benches/noise.sp` with `benches/noise_post.tcl` (the eight largest terms of the noise factor, and their sum checked against the noise factor) at every corner | Built: the noise bench prints the eight largest terms at every corner (at tt: the CS channel 0.46, R_CG 0.18, R_SRC 0.15, the CG's residual 0.09, R_CS 0.06, then the followers' sinks; each follower's four devices are listed one by one, so the list under-ranks the followers). R_SRC is 350 ohm, not the 400 ohm asked (design notes 5); NF 3.46 dB at tt, 3.94 dB at ss_hot, 4.41 dB at ff_hot (signoff run). |

## Second review of the plan

| case | covered by | state now |
|---|---|---|
| 1. The trim bench re-trimmed at each supply and temperature, but a real die is trimmed once | `trim/bench.tcl`: the search runs at 1.8 V and 27 C with the corner's process and the sample's mismatch, the code is frozen, and imbalance and phase are measured at the corner's own supply and temperature; it checks in each run that the condition took effect and that both runs drew the same mismatch. Rows imbalance_trimmed and phase (50 samples at tt) and the project's imbalance_trimmed_corners and phase_corners (every corner). | Fixed. The trimmed imbalance is 0.03 to 0.73 dB over the corners (worst ff_cold) and at most 0.13 dB over the 50 samples; phase 179.7 to 181.6 deg (signoff run). |
| 2. Nothing failed sign-off when the outputs sat too low to turn the mixer switches on | `benches/ac.sp` withholds its gain figure when either output is less than 100 mV over the load switches' threshold; the project's row load_on judges the margin at every corner | Held for the plan (lvt follower at ss_cold: -4 mV); fixed with native followers (design notes 3). |

Drift in the imbalance budget: the architecture's 0.4 dB (half the largest step plus reading error)
holds at the tester's condition, where the search leaves at most 0.11 dB at the process corners.
Between 27 C and 1.8 V and the corners' own temperatures and supplies the balance drifts: up to
0.73 dB at ff_cold, which is most of what imbalance_trimmed_corners prints. The budget now reads:
residual at the tester at most 0.25 dB (half a 0.47 dB step), drift at most 0.75 dB, under the
1 dB limit with little to spare at ff_cold; a design that balances the CG and CS paths' temperature
coefficients would buy it back (open for the next round).
