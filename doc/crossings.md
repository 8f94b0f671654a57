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
| fast_low cdet=0.2p | 82.9263 | 71.1487 | 61.3868 |
| fast_low cdet=1p | 82.9263 | 80.1788 | 59.3511 |
| ss_bcs cdet=0.2p | 82.1156 | 70.8896 | 62.567 |
| ss_bcs cdet=1p | 82.1156 | 80.154 | 60.7312 |
| ff_wcs cdet=0.2p | 83.6439 | 72.6666 | 65.3547 |
| ff_wcs cdet=1p | 83.6439 | 80.9857 | 64.4662 |
| sf cdet=0.2p | 83.3434 | 71.6583 | 63.5359 |
| sf cdet=1p | 83.3434 | 80.4546 | 62.298 |
| fs cdet=0.2p | 83.1297 | 71.7484 | 63.6037 |
| fs cdet=1p | 83.1297 | 80.5644 | 62.0073 |
| vdd_high_vddd_low cdet=0.2p | 83.0772 | 72.4284 | 66.2093 |
| vdd_high_vddd_low cdet=1p | 83.0772 | 80.9473 | 65.6633 |
| vdd_low_vddd_high cdet=0.2p | 82.9263 | 71.1487 | 61.3868 |
| vdd_low_vddd_high cdet=1p | 82.9263 | 80.1788 | 59.3511 |

Rows:

- preamp_gain, met on the schematic: 82.1156 dB (at least 60) at ss_bcs cdet=0.2p; 20 values from 82.116 to 83.644
- preamp_pm, met on the schematic: 70.8896 deg (at least 60) at ss_bcs cdet=0.2p; 14 values from 70.89 to 80.986
- preamp_pm_reset, met on the schematic: 59.3511 deg (at least 45) at fast_low cdet=1p; 14 values from 59.351 to 66.209

## Crossing corners: shaper_loop

`signoff sim crossings/kaptra_crossings.toml shaper_loop --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | pm1_deg | pm2_deg | pm1_clamp_deg |
|---|---|---|---|
| fast_low tpsel=0 | 77.3911 | 65.5753 | 67.1607 |
| fast_low tpsel=3 | 90.8566 | 66.0796 | 87.9447 |
| ss_bcs tpsel=0 | 77.1939 | 64.7759 | 68.3632 |
| ss_bcs tpsel=3 | 93.6102 | 66.4762 | 90.89 |
| ff_wcs tpsel=0 | 81.8112 | 70.9605 | 74.4312 |
| ff_wcs tpsel=3 | 101.034 | 77.3718 | 99.272 |
| sf tpsel=0 | 79.8203 | 68.3682 | 71.4615 |
| sf tpsel=3 | 96.2752 | 71.6375 | 94.0273 |
| fs tpsel=0 | 79.9002 | 68.5909 | 71.3934 |
| fs tpsel=3 | 96.6223 | 72.4064 | 94.3595 |
| vdd_high_vddd_low tpsel=0 | 82.9182 | 71.3943 | 76.8177 |
| vdd_high_vddd_low tpsel=3 | 105.312 | 78.4076 | 103.55 |
| vdd_low_vddd_high tpsel=0 | 77.3911 | 65.5753 | 67.1607 |
| vdd_low_vddd_high tpsel=3 | 90.8566 | 66.0796 | 87.9447 |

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
| fast_low | 0.681751 |
| ss_bcs | 0.661128 |
| ff_wcs | 0.771646 |
| sf | 0.727587 |
| fs | 0.723941 |
| vdd_high_vddd_low | 0.74994 |
| vdd_low_vddd_high | 0.68175 |

Rows:

- power, met on the schematic: 0.771646 mW (at most 1) at ff_wcs; 7 values from 0.66113 to 0.77165

## Crossing corners: startup

`signoff sim crossings/kaptra_crossings.toml startup --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | settle_us | baseline_error_mv |
|---|---|---|
| fast_low | 30.2363 | 10.3884 |
| ss_bcs | 29.9891 | 10.5013 |
| ff_wcs | 32.7186 | 13.3023 |
| sf | 30.6323 | 11.8655 |
| fs | 31.2561 | 11.7827 |
| vdd_high_vddd_low | 30.5904 | 13.1966 |
| vdd_low_vddd_high | 30.2036 | 10.3923 |

Rows:

- startup, met on the schematic: 32.7186 us (at most 100) at ff_wcs; 7 values from 29.989 to 32.719

## Crossing corners: recovery

`signoff sim crossings/kaptra_crossings.toml recovery --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | baseline_error_mv | excursion_mv | blank_margin_us |
|---|---|---|---|
| fast_low | 0.0352 | 11.6678 | 6.08296 |
| ss_bcs | 0.0562 | 11.3433 | 6.25862 |
| ff_wcs | 0.0012 | 14.8845 | 2.94761 |
| sf | 0.0403 | 12.6696 | 5.32193 |
| fs | 0.0248 | 14.055 | 4.87026 |
| vdd_high_vddd_low | 0.039 | 14.7656 | 3.17871 |
| vdd_low_vddd_high | 0.0422 | 11.4822 | 6.1165 |
| fast_low tpsel=3 | none | 45.5566 | 20.429 |
| ss_bcs tpsel=3 | none | 45.929 | 20.803 |
| ff_wcs tpsel=3 | none | 58.2004 | 3.9645 |
| sf tpsel=3 | none | 51.7596 | 13.508 |
| fs tpsel=3 | none | 51.6446 | 13.3383 |
| vdd_high_vddd_low tpsel=3 | none | 57.3772 | 4.2027 |
| vdd_low_vddd_high tpsel=3 | none | 45.5578 | 20.4574 |

Rows:

- reset_recovery, met on the schematic: 0.0562 mV (at most 2) at ss_bcs; 7 values from 0.0012 to 0.0562
- release_excursion_2us, met on the schematic: 14.8845 mV (at most 100) at ff_wcs; 7 values from 11.343 to 14.884
- release_excursion_8us, met on the schematic: 58.2004 mV (at most 100) at ff_wcs tpsel=3; 7 values from 45.557 to 58.2
- release_blank_margin_2us, met on the schematic: 2.94761 us (at least 0) at ff_wcs; 7 values from 2.9476 to 6.2586
- release_blank_margin_8us, met on the schematic: 3.9645 us (at least 0) at ff_wcs tpsel=3; 7 values from 3.9645 to 20.803

## Crossing corners: linearity

`signoff sim crossings/kaptra_crossings.toml linearity --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | nonlinearity_pct | full_scale_v | full_scale_8us_v |
|---|---|---|---|
| fast_low | 0.200284 | 1.34931 | 1.38482 |
| ss_bcs | 0.274069 | 1.35687 | 1.38675 |
| ff_wcs | 0.151384 | 1.15043 | 1.1762 |
| sf | 0.135862 | 1.24571 | 1.27233 |
| fs | 0.097087 | 1.24361 | 1.27185 |
| vdd_high_vddd_low | 0.163434 | 1.15612 | 1.17761 |
| vdd_low_vddd_high | 0.194637 | 1.34932 | 1.38481 |

Rows:

- nonlinearity, met on the schematic: 0.274069 % FS (at most 1) at ss_bcs; 7 values from 0.097087 to 0.27407
- full_scale, met on the schematic: 1.15043 V (at least 1) at ff_wcs; 7 values from 1.1504 to 1.3569

## Crossing corners: channel

`signoff sim crossings/kaptra_crossings.toml channel --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | resets | leakage_measured_pa | event_before_mv | event_after_mv | event_shift_pct | fault_v |
|---|---|---|---|---|---|---|
| fast_low | 1 | 99.982 | 99.6905 | 99.6803 | 0.0102317 | 0 |
| ss_bcs | 1 | 100.255 | 100.238 | 100.232 | 0.00598575 | 0 |
| ff_wcs | 1 | 100.085 | 84.9961 | 84.9729 | 0.0272954 | 0 |
| sf | 1 | 100.064 | 91.823 | 91.852 | 0.0315825 | 0 |
| fs | 1 | 99.9863 | 91.777 | 91.78 | 0.00326879 | 0 |
| vdd_high_vddd_low | 1 | 100.047 | 85.39 | 85.407 | 0.0199087 | 0 |
| vdd_low_vddd_high | 1 | 99.982 | 99.6902 | 99.6777 | 0.0125388 | 0 |

Rows:

- channel_cycle, met on the schematic: 0.0315825 % (at most 2) at sf; 7 values from 0.0032688 to 0.031582
- channel_resets, met on the schematic: 1 count (at least 1, at most 1) at fast_low; 7 values from 1 to 1

## Crossing corners: tp_change

`signoff sim crossings/kaptra_crossings.toml tp_change --corner fast_low,ss_bcs,ff_wcs,sf,fs,vdd_high_vddd_low,vdd_low_vddd_high -j 6`

| run | open_excursion_mv | amp_after_change_pct | tp_after_change_pct |
|---|---|---|---|
| fast_low | 0.0481 | 0.0270841 | 0.0806702 |
| ss_bcs | 0.087 | 0.0634536 | 2.55448E-12 |
| ff_wcs | 0.0547 | 0.0383909 | 0.000835603 |
| sf | 0.034 | 0.11645 | 1.36128E-12 |
| fs | 0.034 | 0.0300056 | 1.36128E-12 |
| vdd_high_vddd_low | 0.076 | 0.291411 | 0.00741525 |
| vdd_low_vddd_high | 0.0424 | 0.00899476 | 0.0806702 |

Rows:

- tp_change_open_excursion, met on the schematic: 0.087 mV (at most 2) at ss_bcs; 7 values from 0.034 to 0.087
- tp_change_amplitude, met on the schematic: 0.291411 % (at most 1) at vdd_high_vddd_low; 7 values from 0.0089948 to 0.29141
- tp_change_peaking, met on the schematic: 0.0806702 % (at most 1) at fast_low; 7 values from 1.3613e-12 to 0.08067

## VDDD ramped alone, VDD on from the start: startup

`signoff sim crossings/kaptra_crossings.toml startup --corner tt,slow,fast -j 6 --at vdd_start=1`

| run | settle_us | baseline_error_mv |
|---|---|---|
| tt vdd_start=1.0 | 31.3071 | 11.7814 |
| slow vdd_start=1.0 | 32.2745 | 13.162 |
| fast vdd_start=1.0 | 30.306 | 10.2042 |

Rows:

- startup, met on the schematic: 32.2745 us (at most 100) at slow vdd_start=1.0; 3 values from 30.306 to 32.275

## VDD ramped alone, VDDD on from the start: startup

`signoff sim crossings/kaptra_crossings.toml startup --corner tt,slow,fast -j 6 --at vddd_start=1`

| run | settle_us | baseline_error_mv |
|---|---|---|
| tt vddd_start=1.0 | 31.0086 | 11.8866 |
| slow vddd_start=1.0 | 30.9269 | 13.22 |
| fast vddd_start=1.0 | 30.2766 | 10.2857 |

Rows:

- startup, met on the schematic: 31.0086 us (at most 100) at tt vddd_start=1.0; 3 values from 30.277 to 31.009

## Detector leakage 0, 1 nA and 10 nA: overload

`signoff sim crossings/kaptra_crossings.toml overload --corner tt,slow,fast -j 6 --at ileak=0,1n,10n`

The rows overload_fault and overload_quiet are defined at 1 nA and at 10 and 100 pA, so their verdicts below judge these leakages against the other limit. FAULT is expected at 1 and 10 nA, and no trip at 0.

| run | trips | fault_seen | run_us |
|---|---|---|---|
| tt ileak=0.0 | 0 | 0 | 800 |
| tt ileak=1n | 4 | 1 | 103.621 |
| tt ileak=10n | 4 | 1 | 103.621 |
| slow ileak=0.0 | 0 | 0 | 800 |
| slow ileak=1n | 4 | 1 | 103.621 |
| slow ileak=10n | 4 | 1 | 103.621 |
| fast ileak=0.0 | 0 | 0 | 800 |
| fast ileak=1n | 4 | 1 | 103.621 |
| fast ileak=10n | 4 | 1 | 103.621 |

Rows:

- overload_fault, missed on the schematic: 0 0 or 1 (at least 1) at tt ileak=0.0; 9 values from 0 to 1, 3 outside
- overload_quiet, missed on the schematic: 1 0 or 1 (at most 0) at tt ileak=1n; 9 values from 0 to 1, 6 outside

## No detector leakage: channel

`signoff sim crossings/kaptra_crossings.toml channel --corner tt -j 6 --at ileak=0`

Without leakage PA_OUT never reaches VTH, so the bench's trip and after-reset events do not happen and its figures are not formed. The run shows that no reset occurs by itself.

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

The first event is ten times full scale, so event_shift_pct and leakage_measured_pa, which take that event as their reference, do not apply. event_after_mv, the 5.9 keV event 30 us after the reset that the overload caused, is the figure to compare with the nominal runs.

| run | resets | leakage_measured_pa | event_before_mv | event_after_mv | event_shift_pct | fault_v |
|---|---|---|---|---|---|---|
| tt qevent1=222000.0 | 1 | 120.26 | 2268.52 | 91.82 | 95.9524 | 0 |
| slow qevent1=222000.0 | 1 | 99.0249 | 1881.86 | 85.381 | 95.4629 | 0 |
| fast qevent1=222000.0 | 1 | 147.529 | 2638.39 | 99.7006 | 96.2212 | 0 |

Rows:

- channel_cycle, missed on the schematic: 96.2212 % (at most 2) at fast qevent1=222000.0; 3 values from 95.463 to 96.221, 3 outside
- channel_resets, met on the schematic: 1 count (at least 1, at most 1) at tt qevent1=222000.0; 3 values from 1 to 1
