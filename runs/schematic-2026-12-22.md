# Schematic runs, first cut of the whole modulator

Each line is one `signoff sim signoff/pipsa.toml BENCH` run on the schematic
netlists (no layout exists), with the figures it printed. Corner and range as
given; range 1 is 200 MHz, range 0 is 50 MHz.

| Bench | Corner, range | Figures |
|---|---|---|
| bias | tt, ss_cold, ff_hot | settle_ns 54.8, 62.0, 48.0 after enable; 0 after the 10 us ramp at each |
| cmfb | tt, 0 and 1 | pm_deg 72.6 to 76.5 over both loops |
| cmfb | ss_cold and ff_hot, 0 and 1 | pm_deg 66.6 to 80.0 over both loops |
| rccal | tt, 1 and 0 | code 7, rc_error_pct -1.67 |
| rccal | ss_cold, 1 and 0 | code 1, rc_error_pct -3.17 and -3.34 (row missed) |
| rccal | ff_hot, 1 and 0 | code 15 at the end of the trim, rc_error_pct -2.14 and -1.92 |
| delay | tt, ss_cold, ff_hot | worst spread_ps 2.14, 1.60, 6.74; rise_fall_ps 0.21, 0.17, 0.67; tff_ps 258, 309, 214 |
| delay | tt, 8 mismatch samples | worst spread_ps 22.58; rise_fall_ps up to 21.0 |
| powerdown | ff_hot | idd_ua 1.15 (VDDA 0.50, VDDD 0.65, IREF pin 0.00005) |
| startup | tt, 1 | startup_ns 452.5 (bias 111.1, RDY 133.1, window 452.5), trim_code 7 |
| startup | ff_hot, 1 | startup_ns 452.5 (bias 110.8, RDY 133.0), trim_code 15 |
| agree | tt, 1 | tran_error_pct 1.406, swing_peak_v 0.283 |
| agree | tt, 0 | tran_error_pct 1.406, swing_peak_v 0.247 |
| startup | ss_cold, 1 | startup_ns 452.5 (bias 111.6, RDY 133.4), trim_code 1 |
| agree | ss_cold, 1 | tran_error_pct 2.187 |
| agree | ff_hot, 1 | tran_error_pct 1.406 |
| agree | ss_cold, 0 | tran_error_pct 1.406, swing_peak_v 0.260 |
| agree | ff_hot, 0 | tran_error_pct 2.187, swing_peak_v 0.250 |
| startup, retime_on_comparator_edge patch applied to a copy | tt, 1 | startup_ns 1092.5 (row missed, as the fault should) |
| startup, trapezoidal integration | tt, ss_cold, ff_hot, 1 | startup_ns 452.5 at each; trim_code 8, 1, 14 (7, 1, 15 with Gear) |
| tran, trapezoidal integration | tt, 1 | sndr_db 58.19 (records 57.35, 56.32, 62.80, 58.62), sndr_ideal_db 58.82, vdda_mw 1.0402, x1_peak_v 0.302, x2_peak_v 0.198; about 40 minutes a record on an otherwise quiet machine |
| tran, Gear | tt, 1 | no figure: the bench hit its 100-minute limit while sharing the machine |
| agree, trapezoidal integration | tt, 1 | tran_error_pct 1.406, the same means as with Gear |
| startup, retime_on_comparator_edge patch, trapezoidal integration | ss_cold, 1 | startup_ns 1017.5 (row missed, as the fault should) |
