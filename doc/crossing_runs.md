# Crossing runs of the blocks

Each block's shortest bench, once at corners that cross the three of the locked limits: slow and
cold (ss transistors, wcs resistors and capacitors, -40 C, 1.14 V), fast and hot at low supply (ff
transistors, bcs resistors and capacitors, 125 C, 1.14 V), and the passives against the transistors (ss transistors
with bcs resistors and capacitors at ss's 125 C and 1.14 V; ff transistors with wcs resistors and
capacitors at ff's -40 C and 1.26 V). Runs outside CI, by `benches/div.py` (`--vdd` and
`--passives` write the crossed header beside the deck), on 2026-12-21, two ngspice runs at once.

| block | bench |
|---|---|
| bias_beta | bias_beta_op.sp |
| div2_cml | div_cml_tran.sp (on bias_beta; 0.4 to 0.2 V peak differential, 6.0 and 4.0 GHz) |
| div_tspc_812 | div_tspc_812_tran.sp |
| div_tspc_4 | div_tspc_4_tran.sp |
| outbuf_cml | outbuf_cml_tran.sp (on bias_beta) |
| ref_buf_inj | inj_pulse.sp (the block alone) |
| bbpd | bbpd_decide.sp (the main sampler's decisions; codes 16 / 32) |

Figures: bias_beta's icml level and replica error, unit current, k_track and start-up time;
div2_cml's period ratio, out high level and duty at 0.4 and 0.28 V (6.0 GHz) and 0.28 V (4.0 GHz);
the TSPC dividers' period and duty; outbuf_cml's swing (mVppd) at 0.4 and 0.28 V; the injector's
sink gate pulse width by mode, the charge a high-mode pulse puts into the held tank nodes (sink and
source, fC), the off instance's gate level and power; bbpd's wrong decisions, main flip, resolution
at 1 ps and metastability band. Run folders: build/runs/div/<bench>_<corner>[_<temp>][_<vdd>V]
[_rc<passives>].

**`PYTHONPATH=. python3 benches/div.py --corner ss --temp -40 bias_beta_op div_cml_tran div_tspc_812_tran div_tspc_4_tran outbuf_cml_tran inj_pulse bbpd_decide`** (2026-12-21 07:55:44 UTC to 07:59:46 UTC, exit 1)

- bias_beta_op: icml_v 0.475, rep_err_mv 0.9, i_cml_ua 44.1, k_track 0.866, start_ns 46.8
- div_cml_tran: hi_period_over_tin 2.006, hi_out_hi_pct 106, hi_duty_pct 45.3, hi028_period_over_tin 2.006, hi028_out_hi_pct 106, hi028_duty_pct 44.4, lo028_period_over_tin 2.005, lo028_out_hi_pct 107
- div_tspc_812_tran: hi_period_ns 4.000, hi_duty_pct 49.8, lo_period_ns 4.000, lo_duty_pct 49.8
- div_tspc_4_tran: q1_period_ns 16.00, q1_duty_pct 50.2, q0_q1_lag_deg 270.2
- outbuf_cml_tran: hi_swing_mvppd 868, hi028_swing_mvppd 796, hi_duty_err_pct 0.22, lo028_swing_mvppd 1004
- inj_pulse: pulse_hi_n_ps 99.8, pulse_lo_n_ps 147.1, q_snk_hi_fc 53.0, q_src_hi_fc 50.0, off_n_max_v 0.000, power_hi_mw 0.53
- bbpd_decide: FAILED (no operating point: doc/failures/bbpd-ss-cold-operating-point.md)

**`PYTHONPATH=. python3 benches/div.py --corner ff --temp 125 --vdd 1.14 bias_beta_op div_cml_tran div_tspc_812_tran div_tspc_4_tran outbuf_cml_tran inj_pulse bbpd_decide`** (2026-12-21 07:59:46 UTC to 08:06:14 UTC, exit 0)

- bias_beta_op: icml_v 0.325, rep_err_mv 2.7, i_cml_ua 51.8, k_track 1.020, start_ns 37.4
- div_cml_tran: hi_period_over_tin 2.005, hi_out_hi_pct 103, hi_duty_pct 59.7, hi028_period_over_tin 1.996, hi028_out_hi_pct 103, hi028_duty_pct 60.6, lo028_period_over_tin 1.996, lo028_out_hi_pct 103
- div_tspc_812_tran: hi_period_ns 4.000, hi_duty_pct 50.0, lo_period_ns 4.000, lo_duty_pct 50.0
- div_tspc_4_tran: q1_period_ns 16.00, q1_duty_pct 50.1, q0_q1_lag_deg 270.2
- outbuf_cml_tran: hi_swing_mvppd 667, hi028_swing_mvppd 548, hi_duty_err_pct 0.23, lo028_swing_mvppd 745
- inj_pulse: pulse_hi_n_ps 44.7, pulse_lo_n_ps 72.1, q_snk_hi_fc 22.2, q_src_hi_fc 36.4, off_n_max_v 0.000, power_hi_mw 0.58
- bbpd_decide: errors 0, flip_ps 440.4, tres_1ps_ps 260.6, t_left_ps 1364, unc_log10_s -22.0

**`PYTHONPATH=. python3 benches/div.py --corner ss --passives bcs bias_beta_op div_cml_tran div_tspc_812_tran div_tspc_4_tran outbuf_cml_tran inj_pulse bbpd_decide`** (2026-12-21 08:06:14 UTC to 08:12:07 UTC, exit 1)

- bias_beta_op: icml_v 0.427, rep_err_mv 1.7, i_cml_ua 51.8, k_track 0.882, start_ns 42.2
- div_cml_tran: FAILED at 6.0 GHz (out 58 % of vdd, duty 15 % at 0.4 V; no clock from 0.3 V down) and at 4.0 GHz, 0.2 V; divides rail to rail at 4.0 GHz down to 0.28 V (figures in build/runs/div/div_cml_tran_ss_rcbcs/deck.log; doc/failures/div-ss-running-swing.md)
- div_tspc_812_tran: hi_period_ns 4.000, hi_duty_pct 49.8, lo_period_ns 4.000, lo_duty_pct 49.8
- div_tspc_4_tran: q1_period_ns 16.00, q1_duty_pct 50.2, q0_q1_lag_deg 270.3
- outbuf_cml_tran: hi_swing_mvppd 606, hi028_swing_mvppd 488, hi_duty_err_pct 0.23, lo028_swing_mvppd 680
- inj_pulse: pulse_hi_n_ps 61.4, pulse_lo_n_ps 96.7, q_snk_hi_fc 18.4, q_src_hi_fc 27.7, off_n_max_v 0.000, power_hi_mw 0.52
- bbpd_decide: errors 0, flip_ps 669.4, tres_1ps_ps 465.2, t_left_ps 1027, unc_log10_s -14.4

**`PYTHONPATH=. python3 benches/div.py --corner ff --passives wcs bias_beta_op div_cml_tran div_tspc_812_tran div_tspc_4_tran outbuf_cml_tran inj_pulse bbpd_decide`** (2026-12-21 08:12:07 UTC to 08:18:28 UTC, exit 0)

- bias_beta_op: icml_v 0.382, rep_err_mv 1.1, i_cml_ua 48.7, k_track 1.051, start_ns 39.5
- div_cml_tran: hi_period_over_tin 1.996, hi_out_hi_pct 105, hi_duty_pct 56.6, hi028_period_over_tin 1.996, hi028_out_hi_pct 105, hi028_duty_pct 56.5, lo028_period_over_tin 1.997, lo028_out_hi_pct 105
- div_tspc_812_tran: hi_period_ns 4.000, hi_duty_pct 50.0, lo_period_ns 4.000, lo_duty_pct 50.0
- div_tspc_4_tran: q1_period_ns 16.00, q1_duty_pct 50.1, q0_q1_lag_deg 270.1
- outbuf_cml_tran: hi_swing_mvppd 1080, hi028_swing_mvppd 1011, hi_duty_err_pct 0.20, lo028_swing_mvppd 1204
- inj_pulse: pulse_hi_n_ps 67.1, pulse_lo_n_ps 100.2, q_snk_hi_fc 77.1, q_src_hi_fc 74.7, off_n_max_v 0.000, power_hi_mw 0.72
- bbpd_decide: errors 0, flip_ps 311.0, tres_1ps_ps 203.1, t_left_ps 1504, unc_log10_s -26.6

| run | breaks | status |
|---|---|---|
| ss, -40 C | bbpd: no operating point | listed (doc/failures/bbpd-ss-cold-operating-point.md) |
| ff, 125 C, 1.14 V | none | - |
| ss with bcs passives | div2_cml at 6.0 GHz at every running swing; outbuf_cml 488 mVppd at 0.28 V | listed (doc/failures/div-ss-running-swing.md, outbuf-running-swing.md) |
| ff with wcs passives | none | - |

The injector's pulse charge follows the passives as much as the transistors: the high-mode sink
pulse carries 18.4 fC with ss transistors and bcs passives and 77.1 fC with ff transistors and wcs
passives, against 28 to 55 fC over the six corner-temperatures of doc/injector_corners.md (the
source 27.7 and 74.7 fC against 42 to 53); the spread on the VCO was not run at the crossed
corners, and it grows about linearly with the charge.

## VCO coverage at the crossings

The VCO's coverage at the crossings is a row of the sign-off. Bench vco_cross (`benches/vco.py
--crossings`, rows cover_hi_cross and cover_lo_cross, at least 1.5 % on both sides) runs the
calibration at coarse 16 and then coarse 0 and 31 at the kept tail code, read on the settled swing.
The tanks carry the loop's own loads: the input stages of div2_cml and outbuf_cml, 12 fF of wire and
the injector's 3 fF. At ss it runs the crossing with bcs passives. At ff it runs the crossing hot at
low supply and the one with wcs passives. The slow and cold crossing is the ss corner at -40 C,
which rows cover_hi and cover_lo read in the vco bench. Figures from bench vco_cross in CI 7698bd6
(2026-12-23):

| crossing | 6.0 GHz top / bottom, % | 4.0 GHz top / bottom, % | kept tail code (6.0 / 4.0 GHz) |
|---|---|---|---|
| ss, bcs passives, 125 C, 1.14 V | 8.17 / 2.04 | 7.08 / 1.98 | 12 / 9 |
| ff, 125 C, 1.14 V | 6.28 / 3.37 | 5.52 / 3.16 | 11 / 7 |
| ff, wcs passives, -40 C, 1.26 V | 3.65 / 7.67 | 1.89 / 8.05 | 8 / 4 |

The least side is the 4.0 GHz top with wcs passives, 1.89 %, and the 4.0 GHz bottom with bcs
passives, 1.98 %, is next. Every swing was settled within 0.022 % between the last two 2 ns windows.

Not run: the crossed corners of the VCO-loaded injector benches (inj_vco.sp), of the DTC sweep and
of bbpd_window; a mend of the blocks above.
