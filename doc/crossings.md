# Crossing runs

Written by scripts/crossings.py (`make crossings`) from the runs of 2026-12-22, on the schematic of every
block and the extracted preamplifier core. Each table gives the command, the figures that each run
printed, and the verdicts that signoff sim printed for the specification's rows. A miss stays in the
record. These runs are outside CI.

The crossing corners are fast_low (ff, bcs, 3.0 V, 1.08 V, +40 C), ss_bcs (ss, bcs, 3.0 V, 1.08 V,
-40 C), ff_wcs (ff, wcs, 3.6 V, 1.32 V, +40 C), sf and fs (typical passives, 3.3 V, 1.2 V, 27 C),
vdd_high_vddd_low (ss, wcs, 3.6 V, 1.08 V, -40 C) and vdd_low_vddd_high (ff, bcs, 3.0 V, 1.32 V, +40 C),
in crossings/kaptra_crossings.toml.

## Crossing corners: loop

`signoff sim crossings/kaptra_crossings.toml loop --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | gain_db | pm_deg | pm_reset_deg |
|---|---|---|---|
| fast_low cdet=0.2p | 82.926 | 71.149 | 61.387 |
| fast_low cdet=1p | 82.926 | 80.179 | 59.351 |
| ss_bcs cdet=0.2p | 82.116..82.116 | 70.89 | 62.567 |
| ss_bcs cdet=1p | 82.116..82.116 | 80.154 | 60.731 |
| ff_wcs cdet=0.2p | 83.644..83.644 | 72.667 | 65.355 |
| ff_wcs cdet=1p | 83.644..83.644 | 80.986 | 64.466 |
| sf cdet=0.2p | 83.343..83.343 | 71.658 | 63.536 |
| sf cdet=1p | 83.343..83.343 | 80.455 | 62.298 |
| fs cdet=0.2p | 83.13 | 71.748 | 63.604 |
| fs cdet=1p | 83.13 | 80.564 | 62.007 |
| vdd_high_vddd_low cdet=0.2p | 83.077 | 72.428 | 66.209 |
| vdd_high_vddd_low cdet=1p | 83.077 | 80.947 | 65.663 |
| vdd_low_vddd_high cdet=0.2p | 82.926 | 71.149 | 61.387 |
| vdd_low_vddd_high cdet=1p | 82.926 | 80.179 | 59.351 |

Rows:

- preamp_gain, met on the schematic: 82.1156 dB (at least 60) at ss_bcs cdet=0.2p; 20 values from 82.116 to 83.644
- preamp_pm, met on the schematic: 70.8896 deg (at least 60) at ss_bcs cdet=0.2p; 14 values from 70.89 to 80.986
- preamp_pm_reset, met on the schematic: 59.3511 deg (at least 45) at fast_low cdet=1p; 14 values from 59.351 to 66.209

## Crossing corners: shaper_loop

`signoff sim crossings/kaptra_crossings.toml shaper_loop --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | pm1_deg | pm2_deg | pm1_clamp_deg |
|---|---|---|---|
| fast_low tpsel=0 | 77.391 | 65.575 | 67.161 |
| fast_low tpsel=3 | 90.857 | 66.08 | 87.945 |
| ss_bcs tpsel=0 | 77.194 | 64.776 | 68.363 |
| ss_bcs tpsel=3 | 93.61 | 66.476 | 90.89 |
| ff_wcs tpsel=0 | 81.811 | 70.96 | 74.431 |
| ff_wcs tpsel=3 | 101.03 | 77.372 | 99.272 |
| sf tpsel=0 | 79.82 | 68.368 | 71.462 |
| sf tpsel=3 | 96.275 | 71.638 | 94.027 |
| fs tpsel=0 | 79.9 | 68.591 | 71.393 |
| fs tpsel=3 | 96.622 | 72.406 | 94.359 |
| vdd_high_vddd_low tpsel=0 | 82.918 | 71.394 | 76.818 |
| vdd_high_vddd_low tpsel=3 | 105.31 | 78.408 | 103.55 |
| vdd_low_vddd_high tpsel=0 | 77.391 | 65.575 | 67.161 |
| vdd_low_vddd_high tpsel=3 | 90.857 | 66.08 | 87.945 |

Rows:

- shaper1_pm, met on the schematic: 77.1939 deg (at least 60) at ss_bcs tpsel=0; 14 values from 77.194 to 105.31
- shaper2_pm, met on the schematic: 64.7759 deg (at least 60) at ss_bcs tpsel=0; 14 values from 64.776 to 78.408
- shaper1_pm_clamp, met on the schematic: 67.1607 deg (at least 45) at fast_low tpsel=0; 14 values from 67.161 to 103.55

## Crossing corners: peaking

`signoff sim crossings/kaptra_crossings.toml peaking --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | tp_2us_us | tp_8us_us |
|---|---|---|
| fast_low | 1.6348 | 6.4348 |
| ss_bcs | 1.5948 | 6.3548 |
| ff_wcs | 2.3948 | 9.5548 |
| sf | 1.9948 | 7.9148 |
| fs | 1.9948 | 7.9148 |
| vdd_high_vddd_low | 2.3348 | 9.4548 |
| vdd_low_vddd_high | 1.6348 | 6.4348 |

Rows:

- peaking_2us, missed on the schematic: 1.5948 us (at least 1.6, at most 2.4) at ss_bcs; 7 values from 1.5948 to 2.3948, 1 outside
- peaking_8us, missed on the schematic: 6.3548 us (at least 6.4, at most 9.6) at ss_bcs; 7 values from 6.3548 to 9.5548, 1 outside

## Crossing corners: power

`signoff sim crossings/kaptra_crossings.toml power --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | total_mw |
|---|---|
| fast_low | 0.68175 |
| ss_bcs | 0.66113 |
| ff_wcs | 0.77165 |
| sf | 0.72759 |
| fs | 0.72394 |
| vdd_high_vddd_low | 0.74994 |
| vdd_low_vddd_high | 0.68175 |

Rows:

- power, met on the schematic: 0.771646 mW (at most 1) at ff_wcs; 7 values from 0.66113 to 0.77165

## Crossing corners: startup

`signoff sim crossings/kaptra_crossings.toml startup --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | settle_us | baseline_error_mv |
|---|---|---|
| fast_low | 30.236 | 10.388 |
| ss_bcs | 29.989 | 10.501 |
| ff_wcs | 32.719 | 13.302 |
| sf | 30.632 | 11.866 |
| fs | 31.256 | 11.783 |
| vdd_high_vddd_low | 30.59 | 13.197 |
| vdd_low_vddd_high | 30.204 | 10.392 |

Rows:

- startup, met on the schematic: 32.7186 us (at most 100) at ff_wcs; 7 values from 29.989 to 32.719

## Crossing corners: recovery

`signoff sim crossings/kaptra_crossings.toml recovery --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | baseline_error_mv | excursion_mv | blank_margin_us |
|---|---|---|---|
| fast_low | 0.0352 | 11.668 | 6.083 |
| ss_bcs | 0.0562 | 11.343 | 6.2586 |
| ff_wcs | 0.0012 | 14.884 | 2.9476 |
| sf | 0.0403 | 12.67 | 5.3219 |
| fs | 0.0248 | 14.055 | 4.8703 |
| vdd_high_vddd_low | 0.039 | 14.766 | 3.1787 |
| vdd_low_vddd_high | 0.0422 | 11.482 | 6.1165 |
| fast_low tpsel=3 | none | 45.557 | 20.429 |
| ss_bcs tpsel=3 | none | 45.929 | 20.803 |
| ff_wcs tpsel=3 | none | 58.2 | 3.9645 |
| sf tpsel=3 | none | 51.76 | 13.508 |
| fs tpsel=3 | none | 51.645 | 13.338 |
| vdd_high_vddd_low tpsel=3 | none | 57.377 | 4.2027 |
| vdd_low_vddd_high tpsel=3 | none | 45.558 | 20.457 |

Rows:

- reset_recovery, not measured: baseline_error_mv is 0.0562 against at most 2 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["baseline_error_mv"]
- release_excursion_2us, met on the schematic: 14.8845 mV (at most 100) at ff_wcs; 7 values from 11.343 to 14.884
- release_excursion_8us, met on the schematic: 58.2004 mV (at most 100) at ff_wcs tpsel=3; 7 values from 45.557 to 58.2
- release_blank_margin_2us, met on the schematic: 2.94761 us (at least 0) at ff_wcs; 7 values from 2.9476 to 6.2586
- release_blank_margin_8us, met on the schematic: 3.9645 us (at least 0) at ff_wcs tpsel=3; 7 values from 3.9645 to 20.803

## Crossing corners: linearity

`signoff sim crossings/kaptra_crossings.toml linearity --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | nonlinearity_pct | full_scale_v | full_scale_8us_v |
|---|---|---|---|
| fast_low | 0.20028 | 1.3493 | 1.3848 |
| ss_bcs | 0.27407 | 1.3569 | 1.3867 |
| ff_wcs | 0.15138 | 1.1504 | 1.1762 |
| sf | 0.13586 | 1.2457 | 1.2723 |
| fs | 0.097087 | 1.2436 | 1.2718 |
| vdd_high_vddd_low | 0.16343 | 1.1561 | 1.1776 |
| vdd_low_vddd_high | 0.19464 | 1.3493 | 1.3848 |

Rows:

- nonlinearity, met on the schematic: 0.274069 % FS (at most 1) at ss_bcs; 7 values from 0.097087 to 0.27407
- full_scale, met on the schematic: 1.15043 V (at least 1) at ff_wcs; 7 values from 1.1504 to 1.3569

## Crossing corners: channel

`signoff sim crossings/kaptra_crossings.toml channel --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | resets | leakage_measured_pa | event_before_mv | event_after_mv | event_shift_pct | fault_v |
|---|---|---|---|---|---|---|
| fast_low | 1 | 99.982 | 99.691 | 99.68 | 0.010232 | 0 |
| ss_bcs | 1 | 100.25 | 100.24 | 100.23 | 0.0059857 | 0 |
| ff_wcs | 1 | 100.08 | 84.996 | 84.973 | 0.027295 | 0 |
| sf | 1 | 100.06 | 91.823 | 91.852 | 0.031582 | 0 |
| fs | 1 | 99.986 | 91.777 | 91.78 | 0.0032688 | 0 |
| vdd_high_vddd_low | 1 | 100.05 | 85.39 | 85.407 | 0.019909 | 0 |
| vdd_low_vddd_high | 1 | 99.982 | 99.69 | 99.678 | 0.012539 | 0 |

Rows:

- channel_cycle, met on the schematic: 0.0315825 % (at most 2) at sf; 7 values from 0.0032688 to 0.031582
- channel_resets, met on the schematic: 1 count (at least 1, at most 1) at fast_low; 7 values from 1 to 1

## Crossing corners: tp_change

`signoff sim crossings/kaptra_crossings.toml tp_change --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | open_excursion_mv | amp_after_change_pct | tp_after_change_pct |
|---|---|---|---|
| fast_low | none | none | none |
| ss_bcs | none | none | none |
| ff_wcs | none | none | none |
| sf | none | none | none |
| fs | none | none | none |
| vdd_high_vddd_low | none | none | none |
| vdd_low_vddd_high | none | none | none |

Rows:

- tp_change_open_excursion, met on the schematic: 0.087 mV (at most 2) at ss_bcs; 7 values from 0.034 to 0.087
- tp_change_amplitude, met on the schematic: 0.291411 % (at most 1) at vdd_high_vddd_low; 7 values from 0.0089948 to 0.29141
- tp_change_peaking, met on the schematic: 0.0806702 % (at most 1) at fast_low; 7 values from 1.3613e-12 to 0.08067

## VDDD ramped alone, VDD on from the start: startup

`signoff sim crossings/kaptra_crossings.toml startup --corner tt,slow,fast -j 6 --at vdd_start=1`

| run | settle_us | baseline_error_mv |
|---|---|---|
| tt vdd_start=1.0 | 31.307 | 11.781 |
| slow vdd_start=1.0 | 32.275 | 13.162 |
| fast vdd_start=1.0 | 30.306 | 10.204 |

Rows:

- startup, met on the schematic: 32.2745 us (at most 100) at slow vdd_start=1.0; 3 values from 30.306 to 32.275

## VDD ramped alone, VDDD on from the start: startup

`signoff sim crossings/kaptra_crossings.toml startup --corner tt,slow,fast -j 6 --at vddd_start=1`

| run | settle_us | baseline_error_mv |
|---|---|---|
| tt vddd_start=1.0 | 31.009 | 11.887 |
| slow vddd_start=1.0 | 30.927 | 13.22 |
| fast vddd_start=1.0 | 30.277 | 10.286 |

Rows:

- startup, met on the schematic: 31.0086 us (at most 100) at tt vddd_start=1.0; 3 values from 30.277 to 31.009

## Detector leakage 0, 1 nA and 10 nA: overload

`signoff sim crossings/kaptra_crossings.toml overload --corner tt,slow,fast -j 6 --at ileak=0,1n,10n`

| run | trips | fault_seen | run_us |
|---|---|---|---|
| tt ileak=0.0 | 0 | 0 | 800 |
| tt ileak=1n | 4 | 1 | 103.62 |
| tt ileak=10n | 4 | 1 | 103.62 |
| slow ileak=0.0 | 0 | 0 | 800 |
| slow ileak=1n | 4 | 1 | 103.62 |
| slow ileak=10n | 4 | 1 | 103.62 |
| fast ileak=0.0 | 0 | 0 | 800 |
| fast ileak=1n | 4 | 1 | 103.62 |
| fast ileak=10n | 4 | 1 | 103.62 |

Rows:

- overload_fault, missed on the schematic: 0 0 or 1 (at least 1) at tt ileak=0.0; 9 values from 0 to 1, 3 outside
- overload_quiet, missed on the schematic: 1 0 or 1 (at most 0) at tt ileak=1n; 9 values from 0 to 1, 6 outside

## No detector leakage: channel

`signoff sim crossings/kaptra_crossings.toml channel --corner tt -j 6 --at ileak=0`

| run | resets | leakage_measured_pa | event_before_mv | event_after_mv | event_shift_pct | fault_v |
|---|---|---|---|---|---|---|
| tt ileak=0.0 | no figure | no figure | no figure | no figure | no figure | no figure |

Runs that gave no figure:

- tt ileak=0.0: the measure t2, base2, t3, base3 found nothing, and other figures rest on it; see build/signoff/kaptra_crossings.sim.channel/spec/channel/tt_ileak_0.0/run.log

Rows:

- channel_cycle, not measured: 1 of 1 runs gave no value: at tt ileak=0.0, the measure t2, base2, t3, base3 found nothing, and other figures rest on it; see build/signoff/kaptra_crossings.sim.channel/spec/channel/tt_ileak_0.0/run.log
- channel_resets, not measured: 1 of 1 runs gave no value: at tt ileak=0.0, the measure t2, base2, t3, base3 found nothing, and other figures rest on it; see build/signoff/kaptra_crossings.sim.channel/spec/channel/tt_ileak_0.0/run.log

## Ten times full scale (222000 e) as the first event: channel

`signoff sim crossings/kaptra_crossings.toml channel --corner tt,slow,fast -j 6 --at qevent1=222000`

| run | resets | leakage_measured_pa | event_before_mv | event_after_mv | event_shift_pct | fault_v |
|---|---|---|---|---|---|---|
| tt qevent1=222000.0 | 1 | 120.26 | 2268.5 | 91.82 | 95.952 | 0 |
| slow qevent1=222000.0 | 1 | 99.025 | 1881.9 | 85.381 | 95.463 | 0 |
| fast qevent1=222000.0 | 1 | 147.53 | 2638.4 | 99.701 | 96.221 | 0 |

Rows:

- channel_cycle, missed on the schematic: 96.2212 % (at most 2) at fast qevent1=222000.0; 3 values from 95.463 to 96.221, 3 outside
- channel_resets, met on the schematic: 1 count (at least 1, at most 1) at tt qevent1=222000.0; 3 values from 1 to 1
