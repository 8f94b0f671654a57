# Kaptra

Kaptra is a charge-sensitive readout channel for silicon drift detector X-ray spectroscopy, built as IP for the multichannel readout chip of a space instrument. It is designed on IHP SG13G2: the analog channel uses sg13_hv MOS at 3.3 V, and a small reset sequencer runs on sg13g2_stdcell at 1.2 V.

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

A reset runs in four phases. DELAY lets the event that tripped the comparator finish its pulse, HOLD closes the reset switch and the stage-1 clamp, CLAMP keeps the clamp closed after the switch opens so that C1 follows the reset step and the switch charge, and BLANK keeps the trigger shut until OUT is back within 2 mV of its baseline. The peaking-time pins reach the shaper banks only through the sequencer, which applies a new setting at the start of CLAMP.

## Results

Every figure below comes from one run of `signoff run signoff/kaptra.toml` on the schematic (transistors, kit models, junction areas and estimated wire loads), made on 2026-12-21. None comes from an extracted layout. The preamplifier core is drawn and passes its own sign-off, `signoff run signoff/preamp_core.toml` (doc/preamp_core_layout.md), but signoff/kaptra.toml still simulates its schematic. The corners are tt (3.3 V, 27 C), slow (ss, wcs, 3.0 V, 1.08 V, -40 C) and fast (ff, bcs, 3.6 V, 1.32 V, +40 C), and the ENC rows run at their own temperatures. ENC figures are estimates from ngspice .noise. Rows marked pending are listed in signoff/pending with their reason.

| row | figure | limit | tt | worst corner | view |
|---|---|---|---|---|---|
| enc_6us | ENC at 6 us, -30 C (.noise estimate) | ≤ 40 e | 28.6 | 30.1 at slow | schematic |
| enc_4us | ENC at 4 us, -30 C (.noise estimate, stretch) | ≤ 30 e | 27.0 | 28.2 at slow | schematic |
| enc_6us_hot | ENC at 6 us, +40 C (.noise estimate, stretch) | ≤ 40 e | 31.0 | 32.7 at slow | schematic |
| nonlinearity | nonlinearity, 0 to 22200 e, 2 us, from VR and from the top of the window | ≤ 1 % FS | 0.22 | 0.23 at slow | schematic |
| full_scale | output for 22200 e, 2 us | ≥ 1 V | 1.235 | 1.140 at slow | schematic |
| peaking_2us | peaking time, 2 us setting | 1.6 to 2.4 us | 1.995 | 1.635 at fast | schematic |
| peaking_8us | peaking time, 8 us setting | 6.4 to 9.6 us | 7.935 | 6.455 at fast | schematic |
| reset_recovery | baseline error 20 us after a reset from the top of the window | ≤ 2 mV | 0.24 | 0.26 at fast | schematic |
| baseline_sigma | baseline offset sigma, 30 samples | ≤ 25 mV | 16.6 | tt only | schematic |
| preamp_gain | preamplifier open-loop gain | ≥ 60 dB | 83.2 | 82.6 at slow | schematic |
| preamp_pm | preamplifier phase margin | ≥ 60° | 74.6 | 74.5 at fast | schematic |
| preamp_pm_reset | phase margin, reset switch closed | ≥ 45° | 62.7 | 59.7 at fast | schematic |
| shaper1_pm | first shaper op-amp phase margin | ≥ 60° | 80.1 | 77.1 at fast | schematic |
| shaper2_pm | second shaper op-amp phase margin | ≥ 60° | 68.5 | 65.1 at fast | schematic |
| shaper1_pm_clamp | first stage, clamp closed | ≥ 45° | 71.5 | 66.6 at fast | schematic |
| power | channel power | ≤ 1 mW | 0.726 | tt only | schematic |
| startup | supply ramp to baseline within 2 mV | ≤ 100 us | 35.0 | 36.3 at slow | schematic |
| channel_cycle | 5.9 keV event after an automatic reset | ≤ 2 % | 0.014 | tt only | schematic |
| channel_resets | automatic resets for one drift past VTH | exactly 1 | 1 | 1 at every corner | schematic |
| model_agreement | model against transistors, peak amplitude | ≤ 3 % | pending | | model not built |
| logic_failures, logic_checks | self-checking sequencer bench | 0 failures, ≥ 20 checks | pending | | bench not built |
| flow_* | sequencer routing, antenna and slack | 0 violations, slack ≥ 0 at 5 % derate | pending | | flow not built |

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
| channel | circuits/channel.spice | every analog block, with the sequencer's wires as ports |
| sequencer | rtl/reset_sequencer.sv | DELAY, HOLD, CLAMP, BLANK, applied TP, trigger gating, FAULT (doc/sequencer.md) |

## Ports

| port | dir | level | function |
|---|---|---|---|
| IN | in | analog, VR 2.55 V at tt (VDD - 0.75 V) | detector anode |
| OUT | out | baseline about 0.92 V at 10 pA, +1.25 V at 22200 e | shaper output, rated for 2 pF |
| PA_OUT | out | analog | preamplifier output, monitor, 50 fF |
| CAL | in | rests at 1.2 V, falls to 0 V | about 22,100 electrons through Cinj on the falling edge |
| IREF | in | 5 uA sink | reference current |
| TP[1:0] | in | 1.2 V | peaking time 2, 4, 6, 8 us (00 to 11). A change starts a reset sequence, which applies it |
| CLK, RST_N, RESET_REQ | in | 1.2 V | sequencer clock (10 MHz), reset (holds the preamplifier in reset, applied TP 11), reset request |
| DELAY[7:0], HOLD[7:0], CLAMP[7:0], BLANK[9:0] | in | 1.2 V static | sequence lengths in clock cycles |
| TRIG_IN, TRIG | in, out | 1.2 V | event trigger and its gated copy |
| BUSY, FAULT | out | 1.2 V | sequence in progress; a reset that did not clear the trip, or trips closer than 70 tau four times in a row |
| VDD, VDDD, VSS | | 3.3 V, 1.2 V, 0 V | supplies, one ground |

## Sequence settings and dead time

The benches run the settings below (benches/lib/sequence_settings.spice), in cycles of the 10 MHz clock. CLAMP is 5 R1·C1 with wcs passives, and the sequencer doubles it when a TP change adds bank units. BLANK is 4.5 peaking times, because 4 peaking times ended 1.6 us before OUT was back within 2 mV at 8 us and slow_hot. The dead time of one reset is the sum of the four phases and the 0.3 us of the input synchroniser, counted from the trip.

| setting | DELAY | HOLD | CLAMP | BLANK | dead time per reset | dead fraction at 10 pA (about 1,000 resets/s) |
|---|---|---|---|---|---|---|
| 2 us | 50 | 10 | 61 | 90 | 21.4 us | 2.1 % |
| 4 us | 100 | 10 | 121 | 180 | 41.4 us | 4.1 % |
| 6 us | 150 | 10 | 182 | 270 | 61.5 us | 6.2 % |
| 8 us | 200 | 10 | 242 | 360 | 81.5 us | 8.2 % |

Events add resets, because each 5.9 keV event takes 1/42 of the 0.2 V window, so at 50 kcps resets come about 2.3 times as often as from 10 pA alone. The margin of BLANK at each corner is the row release_blank_margin in the results.

## Using the project

Two commands do all the set-up on a fresh machine:

```
make          # builds the sequencer netlist, draws the core and runs every bench at the typical corner
make check    # known-answer tests of the project's measurement scripts
```

Other targets:

- `make tables` writes gm/ID tables of sg13_hv_nmos and sg13_hv_pmos into build/tables.
- `make budget CDET=350f ILEAK=10p TP=6u` prints the ENC budget term by term (Sansen and Chang expressions for CR-RC², operating point and noise densities of the schematic) and compares it with the noise bench at all four settings. `CORNER=slow` picks another corner.
- `make logic` synthesises the sequencer with Yosys and compiles its gate-level netlist for Icarus.
- `make layout` draws the preamplifier core into build/layout/preamp_core.gds, and `make layout-picture` redraws doc/preamp_core_layout.png.
- `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md. It takes about 35 minutes on 8 cores and is outside CI.

The project needs:

- ngspice 45 with OSDI and XSPICE d_cosim (ivlng), Icarus Verilog 13, Yosys with read_slang
- the IHP SG13G2 PDK in $PDK_ROOT (default /opt/pdk)
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt)
- KLayout's Python module (the kit's PCells draw the core)
- signoff, the sign-off command, which the project needs. It runs every bench at the five corners and judges each figure against the specification's locked limits in signoff/kaptra.limits.toml and signoff/preamp_core.limits.toml, with DRC, LVS and extraction of the drawn core

`signoff run signoff/kaptra.toml` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Documents

- doc/design_review.rst keeps the findings of the design review of the plan, each with its fix and cover.
- doc/design_notes.md keeps each design failure met, with its cause and fix.
- doc/sequencer.md describes the sequencer and its co-simulation.
- doc/preamp_core_layout.md describes the layout of the preamplifier core and its sign-off.
- doc/crossings.md records the crossing runs, written by scripts/crossings.py.
