# Kaptra

Kaptra is a charge-sensitive readout channel for silicon drift detector X-ray spectroscopy, built as IP for the multichannel readout chip of a space instrument. It is designed on IHP SG13G2: the analog channel uses sg13_hv MOS at 3.3 V, and a small sequencer for the reset and the event handshake runs on sg13g2_stdcell at 1.2 V.

One channel serves one detector anode. A folded-cascode preamplifier with a PMOS input integrates the anode charge on a 50 fF MIM capacitor. There is no feedback resistor. Leakage drifts the preamplifier output upward, and when it reaches a threshold a comparator trips and the sequencer closes a PMOS reset switch (in series with 1 Mohm) for a programmed number of 10 MHz cycles. Two inverting active-RC stages shape the step into a CR-RC² pulse with a peaking time of 2, 4, 6 or 8 us, chosen by two pins.

```
            IN                 PA_OUT                         stage 1                stage 2
 detector ──┬──►┤ preamp ├──┬───────●──R1──┤C1 bank├──►┤ R2 || C2 bank ├──R3──►┤ R4 || C4 bank ├──► OUT
            │   └────────┘  │       │                         ▲ clamp                ▲ banks follow TPA
            ├─ Cf 50 fF ────┤       └──► comparator ──► TRIP_LV ──► sequencer (1.2 V, 10 MHz)
            ├─ 1 Mohm ─ reset PMOS ─┘        ▲ VTH = VR + 0.2 V          │ RST_LV, CLAMP_LV, TPA[1:0]
 CAL ── Cinj┘          ▲                  threshold                      ▼
                       └───────────────────────────────────────── level_up (x4)
 IREF ──► bias (cascode mirror) ──► bias_filter ──► every block   vbl (0.9 V) ──► both stages
```

The event path makes the channel stand alone on a readout chip. A discriminator compares OUT with a threshold that a 7-bit DAC sets above OUT's own baseline, which is sampled and buffered, so the threshold stays put when the leakage moves the baseline. A peak detector holds each event's largest value, its own amplifier finds the zero crossing of dOUT/dt, and a hold buffer drives the held amplitude on PH_OUT into an external ADC, with PEAK, ACK and PILEUP as its handshake. TRIG_SEL at 1 takes the trigger from TRIG_IN instead.

```
 OUT ──┬──► discriminator ──► TRIG_RAW ─────────────┐
       │        ▲ VTHR = VBS + THR × 2 mV            ├──► sequencer ──► TRIG, PEAK, PILEUP
       │   thr_dac ◄── THR[6:0]                      │       │ BL_SAMPLE, BL_SHARE, PD_PEAK, PD_HOLD, PH_EN
       │        ▲ VBS                                │       ▼ (level_up x5)
       ├──► baseline_sample (C_S onto C_BL, buffer) ◄┘
       └──► peak_detector ──► PEAK_RAW ──► sequencer   C_H ──► hold_buffer ──► PH_OUT (5 pF)
```

A reset runs in four phases. DELAY lets the event that tripped the comparator finish its pulse, HOLD closes the reset switch and the stage-1 clamp, CLAMP keeps the clamp closed after the switch opens so that C1 follows the reset step and the switch charge, and BLANK keeps the trigger shut until OUT is back within 2 mV of its baseline. The peaking-time pins reach the shaper banks only through the sequencer, which applies a new setting at the start of CLAMP. RST_N released sooner than 10 us after power-up leaves the fold-sink filter (bias_filter) off VBN when HOLD ends, and VR then drifts after the release. In the start-up bench with a 1 us supply ramp (`signoff sim` with tramp=1u and trst=3u or 11u, extracted core, tt, slow, fast and fast_cold, 2026-12-23), RST_N released 2 us after the ramp left VBNF 155 to 447 mV above VBN at 10 us, and OUT sat 51 to 86 mV above VBL from 150 to 160 us, against 10 to 13 mV with RST_N released 10 us after the ramp, so the bench gave no start-up time; one or two automatic resets came on the way at every corner but slow. Released 10 us after the ramp, OUT settled within 2 mV in 21.1 to 21.5 us.

## Results

The datasheet, doc/datasheet.md, gives every figure of the last sign-off run with its view, and is written by `make datasheet`. Every figure below comes from one run of `signoff run signoff/kaptra.toml` by .ci/run on a clean clone, made on 2026-12-24. The preamplifier core is simulated from its layout extraction (capacitance, build/layout/preamp_core.gds through Magic) in every bench that contains it, and every other block from its schematic with junction areas and estimated wire loads. The view column says which: "extracted core" means the extracted preamplifier with schematic blocks around it. signoff labels every row "on the schematic" because the channel is not extracted as a whole. The drawn core passes its own sign-off, `signoff run signoff/preamp_core.toml` (DRC, LVS, extraction and core_pm, doc/preamp_core_layout.md).

The corners are tt (3.3 V, 1.2 V, 27 C), slow (ss, wcs, 3.0 V, 1.08 V, -40 C), fast (ff, bcs, 3.6 V, 1.32 V, +40 C), slow_hot (ss, wcs, 3.0 V, 1.08 V, +40 C) and fast_cold (ff, bcs, 3.6 V, 1.32 V, -40 C). The ENC rows run at tt, slow and fast at their own temperatures, and are ngspice .noise estimates. Where a row has several runs at one corner (two detector capacitances, the 2 and 8 us settings, two leakages) the table gives the worst. Figures that miss are in bold, and their rows are on the pending list, signoff/pending.

| row | figure | limit | tt | slow | fast | slow_hot | fast_cold | view |
|---|---|---|---|---|---|---|---|---|
| enc_6us | ENC at 6 us, -30 C, 350 fF | ≤ 40 e | 27.8 | 30.0 | 26.1 |  |  | extracted core |
| enc_4us | ENC at 4 us, -30 C (stretch) | ≤ 30 e | 26.1 | 27.5 | 25.0 |  |  | extracted core |
| enc_6us_hot | ENC at 6 us, +40 C (stretch) | ≤ 40 e | 29.8 | 31.4 | 28.3 |  |  | extracted core |
| nonlinearity | 0 to 22200 e at 2 us, from VR and from the top of the window | ≤ 1 % FS | 0.116 | 0.171 | 0.189 | 0.151 | 0.279 | extracted core |
| full_scale | output for 22200 e at 2 us | ≥ 1 V | 1.245 | 1.156 | 1.35 | 1.149 | 1.359 | extracted core |
| peaking_2us | peaking time, 2 us setting | 1.6 to 2.4 us | 1.995 | 2.335 | 1.635 | 2.395 | **1.595** | extracted core |
| peaking_8us | peaking time, 8 us setting | 6.4 to 9.6 us | 7.915 | 9.435 | 6.455 | 9.595 | **6.335** | extracted core |
| reset_recovery | baseline error 20 us after a reset from the top of the window | ≤ 2 mV | 0.065 | 0.040 | 0.032 | 0.091 | 0.122 | extracted core |
| baseline_sigma | OUT baseline sigma, 30 mismatch samples | ≤ 25 mV | 20.4 |  |  |  |  | extracted core |
| preamp_gain | preamplifier open-loop gain | ≥ 60 dB | 83.2 | 82.6 | 83.2 | 82.9 | 82.9 | extracted core |
| preamp_pm | preamplifier phase margin, 0.2 and 1 pF | ≥ 60° | 71.7 | 72.4 | 71.1 | 72.1 | 71.5 | extracted core |
| preamp_pm_reset | phase margin, reset switch closed | ≥ 45° | 62.2 | 65.6 | 59.4 | 63.9 | 61.4 | extracted core |
| shaper1_pm | first shaper op-amp in its stage | ≥ 60° | 79.9 | 83.4 | 76.8 | 83.0 | 76.2 | schematic |
| shaper2_pm | second shaper op-amp in its stage | ≥ 60° | 68.5 | 71.8 | 65.1 | 72.1 | 63.9 | schematic |
| shaper1_pm_clamp | first stage with its clamp closed | ≥ 45° | 71.4 | 77.3 | 66.5 | 75.6 | 67.4 | schematic |
| power | channel power at 3.3 V | ≤ 1 mW | 0.726 |  |  |  |  | extracted core |
| startup | 10 us supply ramp to baseline within 2 mV, RST_N released 10 us after the ramp | ≤ 100 us | 31.1 | 31.0 | 30.4 | 30.6 | 30.2 | extracted core |
| channel_cycle | 5.9 keV event after an automatic reset | ≤ 2 % | 0.0033 |  |  |  |  | extracted core |
| channel_resets | automatic resets for one drift past VTH | exactly 1 | 1 | 1 | 1 | 1 | 1 | extracted core |
| model_agreement | model against transistors, peak amplitude, 1640 e and 22200 e at every setting | ≤ 3 % | 0.557 | 1.174 | 0.344 | 1.312 | 0.418 | model, fitted to the blocks with the extracted core |
| logic_failures, logic_checks | self-checking sequencer bench, RTL and synthesised netlist | 0 failures, ≥ 20 checks | 0, 448 | | | | | RTL and gate level, Icarus |
| flow_route, flow_antenna | routed sequencer | 0 violations | 0, 0 | | | | | routed layout |
| flow_setup_slow, flow_hold_slow | slack at the slow Liberty, 10 MHz | ≥ 0 ns | 59.09, 0.397 | | | | | routed, 5 % derate |
| flow_setup_fast, flow_hold_fast | slack at the fast Liberty, 10 MHz | ≥ 0 ns | 59.51, 0.138 | | | | | routed, 5 % derate |
| flow_derate | derate applied early and late | ≥ 5 % | 5 |  |  |  |  | routed |

The project adds rows of its own in signoff/kaptra.toml, judged in the same run:

| row | figure | limit | tt | slow | fast | slow_hot | fast_cold | view |
|---|---|---|---|---|---|---|---|---|
| release_excursion_2us | largest excursion of OUT after the clamp opens, 2 us | ≤ 100 mV | 12.7 | 14.4 | 11.2 | 14.5 | 11.0 | extracted core |
| release_excursion_8us | the same at 8 us | ≤ 100 mV | 51.6 | 56.6 | 44.3 | 57.2 | 43.6 | extracted core |
| release_blank_margin_2us | end of BLANK after OUT is back within 2 mV, 2 us | ≥ 0 us | 5.139 | 3.171 | 6.220 | 3.023 | 6.333 | extracted core |
| release_blank_margin_8us | the same at 8 us | ≥ 0 us | 13.1 | 4.055 | 22.0 | 4.816 | 22.5 | extracted core |
| tp_change_open_excursion | OUT against its settled level while TRIG is open, TP 00 to 11 and back | ≤ 2 mV | 0.168 | 0.187 | 0.058 | 0.062 | 0.087 | extracted core |
| tp_change_amplitude | event amplitude as TRIG opens after a TP change | ≤ 1 % | 0.130 | 0.294 | 0.086 | 0.370 | 0.314 | extracted core |
| tp_change_peaking | peaking time as TRIG opens after a TP change | ≤ 1 % | 0.040 | 0.060 | 0.031 | 0.064 | 0.202 | extracted core |
| overload_fault | FAULT at 1 nA of leakage, 2 us | 1 | 1 | 1 | 1 | 1 | 1 | extracted core |
| overload_quiet | FAULT at 10 and 100 pA, 2 us | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| overload_fault_8us | FAULT at 100 pA, 8 us | 1 | 1 | 1 | 1 | 1 | 1 | extracted core |
| overload_release_margin_8us | end of BLANK after OUT is back within 2 mV, 222000 e at 8 us, BLANK as set | ≥ 0 us | 10.1 | 0.208 | 20.3 | 0.746 | 20.6 | extracted core |
| release_blank_margin_8us_25pa | the same after a trip by 25 pA at 8 us | ≥ 0 us | 9.98 | 2.337 | 18.1 | 2.507 | 17.6 | extracted core |
| window_leakage_seen | leakage that the PA_OUT drift shows, each of 30 window samples, 100 pA injected | 90 to 110 pA | 99.3 to 100.4 |  |  |  |  | extracted core |
| offset_drift | PA_OUT drift, each of 30 offset samples, 10 pA injected | ≤ 0.3 mV/us | 0.184 to 0.206 |  |  |  |  | extracted core |
| model_full_scale | model output for 22200 e at 2 us, the specification's full-scale limit | ≥ 1.0 V | 1.238 | 1.142 | 1.346 | 1.134 | 1.355 | model |
| trip_window_full_scale | full scale arriving as the comparator trips, worst of 30 mismatch samples | ≤ 1 % FS | 0.040 to 0.051 |  |  |  |  | extracted core |

The event path has rows of its own. Two miss and stand in signoff/pending. At fast_cold a pair of 5.9 keV events 0.75 of the setting apart is not flagged, because the pile-up limit of 1.3 times the setting that full-scale single pulses need at slow_hot is too long for the peaking time of 0.80 of the setting there. At tt the last 5.9 keV event is held 0.56 % below the first, for a cause not found yet (doc/design_notes.md). The DAC, threshold, trim and peak_hold benches simulate its blocks from their schematics with OUT from a bench source (a CR-RC² pulse for the peak detector). The event_channel bench (2 us) and the threshold_leakage bench (8 us) run the whole channel with the extracted core, its event path and the co-simulated sequencer, with the discriminator triggering and ACK following PEAK after 1 us. Rows with 30 samples give the range over the samples at tt.

| row | figure | limit | tt | slow | fast | slow_hot | fast_cold | view |
|---|---|---|---|---|---|---|---|---|
| event_peaks | PEAK for six single events, 300 to 22200 e, 2 us | exactly 6 | 6 | 6 | 6 | 6 | 6 | extracted core |
| event_amplitude (pending) | later 5.9 keV events against a lone one | ≤ 0.5 % | **0.562** | 0.111 | 0.054 | 0.094 | 0.199 | extracted core |
| event_below_threshold | PEAK for half the threshold charge | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| event_tail_ignored | PEAK for an event 1.5 tp before BLANK ends | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| pileup_pair (pending) | PILEUP for a 5.9 keV pair 0.75 of the setting apart | 1 | 1 | 1 | 1 | 1 | **0** | extracted core |
| pileup_single | PILEUP for the six single events | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| ph_out_settled | PH_OUT when PEAK rises against 0.9 us later | ≤ 1 mV | 0.003 | 0.066 | 0.421 | 0.010 | 0.001 | extracted core |
| held_power | channel power with an amplitude held (VDD and VDDD) | ≤ 0.98 mW | 0.823 |  |  |  |  | extracted core |
| threshold_leakage_shift | threshold above OUT's baseline, leakage 10 to 20 pA at 8 us | ≤ 1 LSB | 0.454 | 0.068 | 0.139 | 0.018 | 0.055 | extracted core |
| dac_dnl | threshold DAC DNL over 128 codes | ≤ 0.5 LSB | 0.0028 | 0.0041 | 0.0031 | 0.0058 | 0.0056 | schematic |
| dac_inl | threshold DAC INL, end-point line | ≤ 1 LSB | 0.039 | 0.041 | 0.044 | 0.038 | 0.045 | schematic |
| dac_monotonic | threshold DAC monotonic | 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| dac_current | DAC supply current at code 127 | ≤ 10 uA | 8.858 | 9.068 | 8.835 | 8.776 | 9.158 | schematic |
| dac_step | DAC step (stretch) | 1.6 to 2.4 mV | 2 | 2.228 | 1.801 | 2.183 | 1.844 | schematic |
| dac_span | DAC span (stretch) | 203 to 305 mV | 254.0 | 282.9 | 228.7 | 277.3 | 234.2 | schematic |
| dac_dnl_mismatch | DAC DNL, each of 30 mismatch samples | ≤ 0.5 LSB | 0.120 to 0.320 |  |  |  |  | schematic |
| dac_inl_mismatch | DAC INL, each of 30 samples | ≤ 1 LSB | 0.121 to 0.540 |  |  |  |  | schematic |
| dac_monotonic_mismatch | DAC monotonic, each of 30 samples | 1 | 1 |  |  |  |  | schematic |
| sample_kick | step on OUT from the sampling switch | ≤ 2 mV | 0.636 | 0.477 | 0.816 | 0.474 | 0.817 | schematic |
| single_pulse_rise | TRIG_RAW rising edges for 300 e at 2 us | exactly 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| single_pulse_fall | TRIG_RAW falling edges for the same pulse | exactly 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| threshold_spread | code-4 threshold, mean less 3 sigma of 30 samples (stretch) | ≥ 0 mV | 2.35 to 15.3 |  |  |  |  | schematic |
| trim_error | threshold after a per-sample code search, against 8 mV, 30 samples | ≤ 1 LSB | 0.022 to 0.499 |  |  |  |  | schematic |
| peak_hold_linearity | held amplitude against the peak, 300 to 22200 e, 2 and 8 us | ≤ 0.1 % of 1.3 V | 0.024 | 0.034 | 0.031 | 0.041 | 0.031 | schematic |
| peak_hold_offset | largest held amplitude error | ≤ 5 mV | 1.11 | 2.111 | 1.187 | 2.48 | 1.017 | schematic |
| peak_hold_droop | droop in 20 us of hold | ≤ 1 mV | 0.279 | 0.246 | 0.304 | 0.255 | 0.301 | schematic |
| peak_found_walk | walk of the peak-found time, 300 to 22200 e | ≤ 0.1 peaking times | 0.037 | 0.032 | 0.046 | 0.037 | 0.040 | schematic |
| hold_buffer_settle | PH_OUT within 1 mV into 5 pF after the buffer turns on | ≤ 2 us | 1.612 | 1.598 | 1.551 | 1.737 | 1.41 | schematic |
| hold_buffer_off | hold buffer current when off | ≤ 1 nA | 0.069 | 0.056 | 0.136 | 0.074 | 0.061 | schematic |
| sequencer_power | sequencer at 10 MHz, recorded activity | ≤ 20 uW | 19.4 |  |  |  |  | routed sequencer |
| logic_slips_missed | planted sequencer slips not caught | 0 | 0 |  |  |  |  | RTL, Icarus |

The mismatch samples are recorded in doc/mismatch.md: the trip window VTH - VR is 205.9 mV on average, with a sigma of 4.7 mV and a range of 195.6 to 213.4 mV, and at its narrowest sample full scale from the top of the window differs by 0.043 % from full scale from the reset level. The crossings of the specification's ranges (fast and hot at low supply, passives against transistors both ways, sf and fs, split supplies, each supply ramped alone, leakage from 0 to 10 nA, ten times full scale, a TP change while running) are recorded in doc/crossings.md. Every row is met there except the peaking time at ss_bcs, for the same reason as at fast_cold.

The peaking time misses at fast_cold, by 5 ns at the 2 us setting and by 65 ns at 8 us, and at slow_hot it sits 5 ns inside the 9.6 us limit. The product of rppd and cap_cmim spans 1.514 over the kit's corners and temperatures against the 1.5 that ±20 % allows, so no centring closes it, and a varactor C1 that would stops the kit's model from finding operating points. The design notes hold the analysis, and doc/peaking_attempts holds a record of each of the three attempts. The lock marks both rows out of reach, and the sign-off prints them as unmet.

The Verilog-A channel model, model/kaptra_channel.va, is compiled by OpenVAF and fitted at each corner by its bench (scripts/model.py) to simulations of the preamplifier and the shaper: charge gain, the shaper's gain, three time constants and lag for each setting, a cubic for the nonlinearity, and noise sources sized so that its own .noise gives the noise bench's ENC at all four settings. The same bench runs the model and the channel transistors on 1640 e and 22200 e at every setting. `make model` records from it what CI does not run: ENC against the noise bench and the budget, ENC against detector capacitance, the 64-charge sweep at 2 us and the pulse shapes (doc/model_record.json, written by scripts/model_record.py and shown in the datasheet). The sequencer draws 19.4 uW at 10 MHz in the flow's estimate from the activity that the logic bench records on the routed netlist (6 us setting, 10 pA, 10 kcps), with its idle counters clock-gated by sg13g2_lgcp_1.

Five planted faults are [[fault]] entries that `signoff run` must catch: a shaper op-amp Miller capacitor drawn a tenth long (shaper2_pm), the via that lands IN on the reset switch left out of the layout (LVS of preamp_core), the second stage's input resistor drawn with two digits swapped (full_scale on the transistors, and model_full_scale, because the model's fit takes the lower gain), BLANK that drops a new RESET_REQ (logic_failures), and a segment of the threshold DAC's decoder gated by the wrong pin (dac_dnl). `make slips` applies twelve further slips of the sequencer's RTL to copies and reports each one caught or missed (logic_slips_missed).

`make budget` compares the ENC budget with `.noise` at all four settings. At tt and -30 C its ratios are 0.99 at 2, 4, 6 and 8 us. The budget takes the schematic's Cf (45.3 fF), where the extracted core has 49.9 fF.

## Blocks

| block | file | function |
|---|---|---|
| bias | circuits/bias.spice | cascode mirror from IREF (5 uA) to VBP, VCP, VBN and VCN |
| bias_filter | circuits/bias_filter.spice | rhigh and MOS-capacitor filters of the fold sink and cascode gates, shorted in reset |
| preamp_core | circuits/preamp_core.spice | folded cascode with a PMOS input of 168u/0.7u, degenerated fold sink, PMOS follower, Cf (17 units) and Cinj (1 unit) of one MIM array, reset PMOS with a dummy half switch in series with 1 Mohm of rppd. The drawn cell (layout/preamp_core.py, doc/preamp_core_layout.md) |
| threshold | circuits/threshold.spice | replica of the input device at 1/8 size plus 0.20 V of I·R |
| comparator | circuits/comparator.spice | two stages, NMOS input, sized for about 20 mV of hysteresis, output inverter on VDDD |
| level_up | circuits/level_up.spice | 1.2 V to 3.3 V shifter with both phases, for the reset, the clamp and the applied TP[1:0] |
| shaper_opamp | circuits/shaper_opamp.spice | two-stage Miller op-amp, 35 uA, sized for about 15 MHz |
| shaper1 | circuits/shaper1.spice | R1, C1 bank, R2 and C2 bank, clamp of an NMOS and a PMOS in its own well |
| shaper2 | circuits/shaper2.spice | R3, R4 and C4 bank |
| vbl | circuits/vbl.spice | shaper baseline reference, 0.909 V |
| baseline_sample | circuits/baseline_sample.spice | NMOS switches with dummies, C_S 250 fF shared onto C_BL of 8 C_S, single-stage buffer giving VBS |
| thr_dac | circuits/thr_dac.spice | 7-bit DAC of seven 16-unit segments and four binary bits, switched by the 1.2 V THR pins, mirrored into 68 kohm of rppd above VBS |
| discriminator | circuits/discriminator.spice | PMOS input pair, about 4 mV of hysteresis, output inverter on VDDD |
| peak_detector | circuits/peak_detector.spice | complementary-input amplifier charging C_H (1.94 pF) one way, a discharger for follow, a comparator on the charger current for PEAK_RAW |
| hold_buffer | circuits/hold_buffer.spice | unity-gain buffer from C_H into 5 pF, on only while an amplitude is held |
| channel | circuits/channel.spice | the preamplifier, trip detection and shaper, with the sequencer's wires and the bias lines as ports |
| event_path | circuits/event_path.spice | the five event-path blocks and their level shifters, on OUT and the channel's bias lines |
| sequencer | rtl/reset_sequencer.sv | DELAY, HOLD, CLAMP, BLANK, applied TP, trigger gating, FAULT, the event sequence and the baseline samples (doc/sequencer.md) |

## Ports

| port | dir | level | function |
|---|---|---|---|
| IN | in | analog, VR 2.55 V at tt (VDD - 0.75 V) | detector anode |
| OUT | out | baseline about 0.92 V at 10 pA, +1.25 V at 22200 e | shaper output, rated for 2 pF |
| PA_OUT | out | analog | preamplifier output, monitor, 50 fF |
| CAL | in | rests at 1.2 V, falls to 0 V | about 22,100 electrons through Cinj on the falling edge |
| IREF | in | 5 uA sink | reference current |
| TP[1:0] | in | 1.2 V | peaking time 2, 4, 6, 8 us (00 to 11). A change starts a reset sequence, which applies it |
| CLK, RST_N, RESET_REQ | in | 1.2 V | sequencer clock (10 MHz), reset (holds the preamplifier in reset, applied TP 11; hold it low for at least 10 us after VDD, VDDD and IREF have reached their levels), reset request |
| DELAY[7:0], HOLD[7:0], CLAMP[7:0], BLANK[9:0] | in | 1.2 V static | sequence lengths in clock cycles |
| TRIG_SEL | in | 1.2 V static | 0: the discriminator triggers, 1: TRIG_IN does |
| TRIG_IN, TRIG | in, out | 1.2 V | outside trigger, and the selected trigger gated by the reset sequence |
| THR[6:0] | in | 1.2 V static | threshold above OUT's sampled baseline, code × 2 mV at tt |
| PH_OUT | out | analog, 0.85 to 2.4 V | held amplitude, baseline included, for a 5 pF ADC input |
| PEAK, ACK | out, in | 1.2 V | PH_OUT has settled on a held amplitude; the ADC has read it (four-phase handshake) |
| PILEUP | out | 1.2 V | the held amplitude holds more than one event |
| SETTLE[3:0], CLEAR[3:0], HELD_MAX[7:0] | in | 1.2 V static | PEAK after SETTLE × 4 cycles, follow for CLEAR × 4 cycles after the hold, longest hold HELD_MAX × 16 cycles (0 for 256) |
| BUSY, FAULT | out | 1.2 V | sequence in progress; a reset that did not clear the trip, or trips closer than 70 tau (704 to 2800 cycles) four times in a row |
| VDD, VDDD, VSS | | 3.3 V, 1.2 V, 0 V | supplies, one ground |

Measured levels in these two tables are tt figures from the sign-off run of 2026-12-24 named under Results, with the extracted preamplifier core: the OUT baseline and VBL (0.909 V) from the offset bench's mean over 30 mismatch samples (doc/mismatch.md), the full-scale step from the linearity bench, and the CAL charge from the extracted Cinj of 2.95 fF times 1.2 V. VR is the schematic's operating point that `make budget` prints. Hysteresis and op-amp bandwidth are the sizing targets written beside the devices, and no sign-off bench measures them.

## Sequence settings and dead time

The benches run the settings below (benches/lib/sequence_settings.spice), in cycles of the 10 MHz clock. CLAMP is 5 R1·C1 with wcs passives, and the sequencer doubles it when a TP change adds bank units. BLANK is 4.5 peaking times, because 4 peaking times ended 1.6 us before OUT was back within 2 mV at 8 us and slow_hot in the recovery bench on the extracted core (doc/design_notes.md). The dead time of one reset is the sum of the four phases and the 0.3 us of the input synchroniser, counted from the trip.

| setting | DELAY | HOLD | CLAMP | BLANK | dead time per reset | dead fraction at 10 pA (about 1,000 resets/s) |
|---|---|---|---|---|---|---|
| 2 us | 50 | 10 | 61 | 90 | 21.4 us | 2.1 % |
| 4 us | 100 | 10 | 121 | 180 | 41.4 us | 4.1 % |
| 6 us | 150 | 10 | 182 | 270 | 61.5 us | 6.2 % |
| 8 us | 200 | 10 | 242 | 360 | 81.5 us | 8.2 % |

BLANK grows by half a peaking time for each halving of the last trip interval below 1 ms, up to two peaking times, because the reset's excursion at OUT grows with the leakage. A TP change from idle starts a sequence 6 to 9 cycles later, because the TP pins are sampled every fourth cycle in IDLE.

An event takes its peaking time, the peak detector's delay (0.3 us at most), the synchronisers, SETTLE × 4 cycles (5 in the benches, 2 us), the ADC's ACK latency and CLEAR × 4 cycles, and triggers in that time are not processed. The datasheet tabulates it against ACK latency.

Events add resets, because each 5.9 keV event takes 1/42 of the 0.2 V window, so at 50 kcps resets come about 2.3 times as often as from 10 pA alone. The margin of BLANK at each corner is the row release_blank_margin in the results.

## Using the project

Two commands do all the set-up on a fresh machine:

```
make          # builds the sequencer netlist, draws the core and runs every bench at the typical corner
make check    # known-answer tests of the project's measurement scripts
```

CI runs .ci/run, which builds, runs `make check`, signs off both configurations and writes the datasheet. On a clean clone with an empty HOME on an idle 8-core machine it took 20.0 minutes and 128 CPU minutes on 2026-12-24. The event path's benches took 40 of them (event_channel 15, trim 8.5, peak_hold 7, threshold_leakage 6, event_threshold 4), the release bench 6 and the overload bench, with its 8 us run at 100 pA, 13. Before the event path the run took 8.9 minutes and 59 CPU minutes. A 2-core machine needs about 65 minutes. At its end .ci/run prints the CPU time of each bench, sampled from the running processes by scripts/cpu_use.py, and the CPU time of the whole script.

Other targets:

- `make tables` writes gm/ID tables of sg13_hv_nmos and sg13_hv_pmos into build/tables.
- `make budget CDET=350f ILEAK=10p TP=6u` prints the ENC budget term by term (Sansen and Chang expressions for CR-RC², operating point and noise densities of the schematic) and compares it with the noise bench at all four settings. `CORNER=slow` picks another corner.
- `make cosim` synthesises the sequencer with Yosys and compiles its gate-level netlist for the d_cosim benches.
- `make logic` runs the self-checking Icarus testbench of the sequencer (logic/sequencer_tb.sv around a behavioural channel in logic/channel_side.sv) on the RTL, on a fresh gate-level netlist and on the flow's routed netlist when it exists, and prints failures and checks.
- `make slips` applies each deliberate slip of tests/cases/logic to a copy of the RTL, runs the bench on it and reports it caught or missed.
- `make flow` takes the sequencer through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) at 10 MHz in build/flow, times it at the slow and fast Liberty in sessions of their own with a 5 % derate, and prints violations, slack, area and power. It takes 4 to 6 minutes on 2 cores, and estimates power from the activity file that logic/activity_tb.sv records. `make flow-picture` then redraws doc/sequencer_layout.png from the routed layout.
- `make model` fits the channel model at tt through its bench into build/model and writes doc/model_record.json from it. It takes about a minute on 8 cores.
- `make datasheet` writes doc/datasheet.md and its plots from the last `signoff run signoff/kaptra.toml` and doc/model_record.json.
- `make layout` draws the preamplifier core into build/layout/preamp_core.gds, and `make layout-picture` redraws doc/preamp_core_layout.png.
- `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md. It takes about 35 minutes on 8 cores and is outside CI.

The project needs:

- ngspice 45 with OSDI and XSPICE d_cosim (ivlng), Icarus Verilog 13, Yosys with read_slang
- OpenROAD, OpenSTA and OpenROAD-flow-scripts in $FLOW_HOME, for the sequencer's flow
- the IHP SG13G2 PDK in $PDK_ROOT (default /opt/pdk)
- OpenVAF, which compiles the channel model for ngspice
- Python 3 with numpy, scipy, matplotlib, pytest and psutil (requirements.txt)
- KLayout's Python module (the kit's PCells draw the core)
- signoff, the sign-off command, which the project needs. It runs every bench at the five corners and judges each figure against the specification's locked limits in signoff/kaptra.limits.toml and signoff/preamp_core.limits.toml, with DRC, LVS and extraction of the drawn core

`signoff run signoff/kaptra.toml` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Documents

- doc/datasheet.md is the channel's datasheet, written by scripts/datasheet.py.
- doc/model_record.json holds the channel model's records at tt, written by scripts/model_record.py (`make model`).
- doc/design_review.rst keeps the findings of the design review of the plan, each with its fix and cover.
- doc/design_notes.md keeps each design failure met, with its cause and fix.
- doc/peaking_attempts holds a record of each of the three attempts at the peaking-time rows.
- doc/sequencer.md describes the sequencer and its co-simulation.
- doc/preamp_core_layout.md describes the layout of the preamplifier core and its sign-off.
- doc/crossings.md records the crossing runs, written by scripts/crossings.py.
- doc/mismatch.md records the mismatch samples of the last sign-off run, written by scripts/mismatch.py (`make mismatch`).
