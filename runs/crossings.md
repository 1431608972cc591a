# Crossings of the operating range, schematic

`signoff sim crossings/pipsa_crossings.toml` on 2026-12-23 (bias, cmfb, delay in one run; rccal,
powerdown, startup in a second), schematic netlists of main after the front-end, trim and
decision-path merges. Crossings: ss -40 C 1.71 V typical RC; ss 85 C 1.71 V; ff 85 C 1.71 V;
ff -40 C 1.89 V; ff 85 C 1.89 V with high RC; ss -40 C 1.71 V with low RC.

| Row | Worst | Where | Result |
|---|---|---|---|
| bias_start | 39.6 ns | ss_hot | met |
| cmfb_pm | 65.8 deg | ss_cold_rc_low, 50 MHz | met |
| delay_spread | 4.9 ps | ff_hot_rc_high | met |
| dac1_rise_fall | 0.61 ps | ff_hot_rc_high | met |
| powerdown | 1.29 uA | ff_hot_rc_high | met |
| startup | 452.5 ns | every crossing | met |
| rccal_error | +8.15% and -7.12% | ff_hot_rc_high and ss_cold_rc_low | missed in 4 of 12 runs |

The calibration misses where the passives move against the devices: the trim range is
sized for RC and devices moving together, as at the sign-off corners. It is listed in
signoff/pending as crossing-rccal.

Tran at tt with the noise sources and the 9-cycle tone (signoff sim, schematic, noise an
estimate from .noise): sndr_db 58.9 (noise and distortion counted), hd3_dbc -61.3,
sndr_ideal_db 60.8, vdda_mw 1.064, 11373 CPU-s for four records.
