Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone (rows 1 to 14). After the first channel had been simulated, its
waveforms read and the changed plan reviewed once more, a second round added rows 15 to 24. Each row
gives the failing case, its severity, the fix that the design carries, and the bench or run that covers
it. A row whose cover is not built yet says so. Four cases found earlier in a reading of the plan
against the specification (A1 to A4) follow in a table of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reset switch of 3 to 30 kohm closes the preamplifier loop at unity feedback and leaves -18 to +8
       degrees of phase margin at 0.2 pF, so HOLD rings and the switch opens at a random level.
     - serious
     - PMOS switch in series with R_rst of at least 1 Mohm of rppd, zero at 3.2 MHz below the crossover.
     - preamp_pm_reset in the loop bench, 0.2 and 1 pF, every corner.
   * - 2
     - The stage-1 clamp drives up to 32 pF of C1 at the op-amp's inverting input, a feedback pole near
       its crossover.
     - serious
     - Clamp switch sized for the phase margin with the largest bank.
     - shaper1_pm_clamp in the shaper_loop bench, 2 and 8 us settings.
   * - 3
     - An unused bank unit left on the summing node puts 24 pF against C2 = 1 pF at TP = 00 and stretches
       the 2 us peaking time to 2.55 to 3.1 us.
     - serious
     - An unused unit leaves both the summing node and the R1-C1 node, and signal switches sit on the
       summing-node side.
     - peaking_2us and peaking_8us in the peaking bench.
   * - 4
     - RC spread alone moves tau by +19.8 % and -18.8 % at the locked corners and by +21.3 % and -19.8 % at
       the crossings, and op-amp delay adds about 6 %.
     - serious
     - Nominal peaking time centred at 0.993 of the setting with the op-amp delay included. A varactor C1
       was weighed in three attempts (row 19).
     - peaking rows at five corners, and the crossing runs in doc/crossings.md.
   * - 5
     - A deposit of 84,000 e or leakage above 0.35 nA crosses VTH during BLANK, and a sequencer that
       re-arms only after TRIP_LV falls stays dead.
     - serious
     - A trip seen low during HOLD and high at the end of BLANK is a new trip. One never seen low sets
       FAULT and is retried.
     - The sequencer bench (logic_failures: reset_test/trip_high_at_release_is_new_trip,
       trip_never_falls, trip_returns_in_blank) and the overload bench at 1 nA (overload_fault), every
       corner.
   * - 6
     - The event that causes a trip is clamped within 300 ns, so efficiency depends on energy.
     - serious
     - DELAY of 2.5 peaking times before HOLD, and VTH 0.20 V above the reset level.
     - Channel bench, with an event placed as PA_OUT reaches VTH (trip_event_pct).
   * - 7
     - At ss, -40 C, VDD 3.6 V and VDDD 1.08 V a shifter sized at the slow corner keeps 0.55:1, and TP had
       no shifter to turn off a PMOS switch at 2.2 to 3.0 V.
     - serious
     - Shifters sized at that crossing, TP through its own shifters, bridges at the corner's vddd.
     - A scratch transient of level_up alone into 0.5 pF at both supply crossings (ss, -40 C, 3.6 V with
       1.08 V, and ff, +40 C, 3.0 V with 1.32 V, schematic) switched both outputs rail to rail in at most
       6.4 ns. The supply-crossing and separate-ramp channel runs are not yet built (corner closure).
   * - 8
     - With Cf -10 %, rppd -10 % and 100 pA, trips fall 101 us apart, so a 250 us channel run counts two.
     - serious
     - The channel run stops 60 us after the reset.
     - channel_resets at every corner.
   * - 9
     - A rising step on Cinj injects holes and drives OUT below its baseline into the rail.
     - serious
     - CAL rests at 1.2 V and falls.
     - Calibration charge in the linearity bench (cal_charge_e).
   * - 10
     - An NMOS switch at OUT with 3.0 V on its gate stops conducting above about 1.75 V at -40 C.
     - serious
     - C4 switches on the summing-node side.
     - Full-scale charge at 8 us in the linearity bench (full_scale_8us_v).
   * - 11
     - Op-amp delay does not fit a 1 % allowance in 35 uA, and 100 MHz would cost about 225 uA.
     - serious
     - 35 uA kept, the delay centred, and the 3 to 4 % amplitude loss carried in the full-scale budget.
     - full_scale and the peaking rows.
   * - 12
     - 27,000 um2 of MIM a channel passes the recommended chip total (MIM.gR, 174,800 um2) at seven
       channels.
     - serious
     - The datasheet states the area against MIM.gR, and the C1 option is decided before the array.
     - The datasheet's Area section, from every cap_cmim of the channel against MIM.gR.
   * - 13
     - The input PMOS 1/f line is 11 to 14 e and the fold sink 6 to 9 e, against under 8 and under 3.
     - minor
     - The fold sink has its own budget line, and the budget takes the 1/f exponent from the model.
     - make budget against the noise bench.
   * - 14
     - Threshold, hysteresis and a full-scale step need 0.36 V against 0.35 V at fast and hot.
     - minor
     - VTH at 0.20 V, with the comparator offset in the window budget.
     - Channel bench trip event. Linearity bench from the top of the window (row 16).
   * - 15
     - The reset switch and the stage-1 clamp open on one edge. The switch leaves -21.4 mV on PA_OUT at
       tt (-30.5 mV at fast), which reaches OUT as a -0.39 V undershoot, back within 2 mV only after
       41 us at 8 us.
     - serious
     - A CLAMP phase after HOLD, 5 R1 C1 at wcs, on a fourth level shifter. The switch is 0.65/0.4 um
       with a dummy half switch on RST, and the clamp has a complementary device that conducts at 0.9 V.
     - recovery bench at 2 and 8 us: reset_recovery, release_excursion_2us and _8us,
       release_blank_margin_2us and _8us, every corner.
   * - 16
     - At 8 us a 1 us HOLD removes a fifth of the 0.2 V step on C1, and OUT leaves its leakage baseline
       while stage 1 is clamped, so a reset costs about 9 peaking times.
     - serious
     - BLANK set from the 8 us recovery runs (4.5 peaking times, after 4 ended 1.6 us early at slow_hot).
     - release_blank_margin_8us at every corner. Dead time per reset in the README.
   * - 17
     - A TP change rails the shaper while TRIG is open: new C1 units arrive at 0 V and share charge with
       C1A.
     - serious
     - TP reaches the banks only through the sequencer, which applies it at the start of CLAMP, doubles
       CLAMP when units are added, starts a sequence on a pin change, and resets the applied setting
       to 11.
     - tp_change bench: tp_change_open_excursion, tp_change_amplitude, tp_change_peaking at every
       corner.
   * - 18
     - At 1 nA and 2 us sequences chain, BUSY stays high and FAULT stays low. OUT clips full-scale events
       from 39 pA at 8 us and 156 pA at 2 us.
     - serious
     - FAULT after four trip-to-trip intervals shorter than 70 tau of the applied setting, cleared after
       a long one.
     - overload bench: overload_fault at 1 nA and overload_quiet at 10 and 100 pA at 2 us, and
       overload_fault_8us at 100 pA, every corner. The datasheet's Leakage limit section gives FAULT's
       leakage and the clipping leakage of each setting.
   * - 19
     - Peaking time outside 20 % at wcs +40 C (9.61 us at the 8 us setting) and bcs -40 C (1.575 and
       6.315 us), corners that the locked slow and fast corners do not pair.
     - serious
     - The corners slow_hot and fast_cold are locked. A sg13_hv_svaricap C1 brings both rows inside
       20 % at five corners (6.645 to 9.127 us), but the kit's varactor model stops operating points and
       transients in our benches, so C1 stays MIM and the rows stay open with their best figures.
     - peaking_2us and peaking_8us at five corners, listed in signoff/pending. Three attempts and the
       analysis in the design notes.
   * - 20
     - An inversion-mode MOS C1 changes its capacitance over the window at slow and puts the full-scale
       charge from the top of the window about 3 % off the line.
     - serious
     - Accumulation-mode varactor only, if a MOS C1 is used.
     - linearity bench from the top of the window at five corners (nonlinearity).
   * - 21
     - The channel bench's operating point fell back to a transient one at slow and left about 43 pA more
       on IN.
     - serious
     - The bench's event at the trip starts on a flat part of its timer's pwl(), and its events are
       exact charge steps. On the extracted core, the resistor bodies are tied to VSS, which removed
       two floating nets.
     - channel bench, which prints leakage_measured_pa (99.98 to 100.21 pA at five corners in
       `signoff sim signoff/kaptra.toml channel`), and signoff's note on transient fallbacks.
   * - 22
     - The ENC budget left out the shaper and the references, and ran at 3.3 V and the nominal peaking
       time, so .noise was 1.23 to 1.06 times the budget.
     - minor
     - Terms for R1 to R4, both op-amps, VBL, the bias filters and lines, the corner's supply, the
       measured peaking time and each leakage's own shot noise.
     - `make budget` at all four settings, with known-answer tests of each term.
   * - 23
     - The ENC rows repeat themselves at the added corners, which set no temperature of their own.
     - minor
     - The ENC rows run at tt, slow and fast only.
     - The locked limits.
   * - 24
     - A 5.9 keV event is 1/42 of the window, so at 50 kcps resets come 2.3 times as often as from
       10 pA alone.
     - minor
     - Dead time is stated against count rate.
     - The datasheet's Reset cycle and dead time section.

Cases found at the plan reading
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - TRIG is gated for the whole of DELAY, so the event that DELAY protects gets no trigger. About 36 %
       of full-scale events are lost against 2.6 % at 5.9 keV.
     - serious
     - TRIG stays open in DELAY until 1.5 peaking times remain, then is gated through HOLD and BLANK.
     - The sequencer bench's window checks (trigger_one_peaking_time_after_trip, gated_after_guard) at
       every setting.
   * - A2
     - No bench puts a full-scale event near the reset threshold, where the headroom is least.
     - serious
     - The linearity bench also takes a full-scale charge from just below VTH (a bench pump stops 15 mV
       below it, and PA_OUT ends 8 mV below in the schematic linearity run at tt) and reports the worse
       figure. The recovery bench starts its reset from that level.
     - linearity (nonlinearity_top_pct, full_scale_top_v) and recovery.
   * - A3
     - Unused C2 and C4 units with free plates on VBL couple OUT into the op-amps' positive inputs, about
       20 % positive feedback and a 5 MHz pole in the loop.
     - serious
     - Free plates of unused C2 and C4 units are tied to VSS, never to VBL.
     - shaper_loop bench with the real vbl block.
   * - A4
     - A RESET_REQ during HOLD or BLANK is dropped, while a change of TP relies on it.
     - serious
     - A request after HOLD has begun is latched, and a new sequence starts at the end of BLANK with TRIG
       kept shut.
     - The sequencer bench's request checks in every state (sequencer_request_state_check) and the
       latched request in BLANK, which the planted fault blank_request_dropped removes.

Third round, the event path
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - An event's tail is still above the threshold when BLANK ends, so a trigger on a level arms the
       peak detector on a falling pulse and holds a smaller amplitude.
     - serious
     - Only a rising edge of the trigger seen while TRIG is open arms the detector, and the trigger must
       be seen low after BLANK and after CLEAR.
     - event_channel bench: an event 1.5 peaking times before a BLANK ends holds nothing
       (event_tail_ignored), every corner. The sequencer bench's event_tail checks.
   * - 26
     - Two events closer than about 1.2 peaking times peak once and are not flagged.
     - serious
     - PILEUP also when the peak is found later than 1.3 peaking times after the trigger.
     - event_channel bench: single events from 300 to 22200 e are not flagged (pileup_single), every
       corner, and a pair 0.75 of the setting apart is (pileup_pair) except at fast_cold, where the row
       stands in signoff/pending with its cause. The sequencer bench's late_peak_pileup,
       second_edge_pileup and peak_within_limit_no_pileup checks.
   * - 27
     - A threshold fixed in volts drifts with leakage, 5.4 mV per pA at 8 us.
     - serious
     - The threshold is referred to OUT's sampled baseline (baseline_sample, thr_dac). A trigger that
       stays high for 16 peaking times takes a full sample of the new baseline.
     - threshold_leakage bench: the threshold above OUT's baseline moves at most one step for 10 to
       20 pA at 8 us (threshold_leakage_shift), every corner. event_threshold and trim benches.
   * - 28
     - PEAK rose before PH_OUT had settled into 5 pF.
     - serious
     - PEAK rises SETTLE x 4 cycles after the hold buffer turns on, with SETTLE set from the slow corner.
     - event_channel bench: PH_OUT within 1 mV of its final value when PEAK rises (ph_out_settled), every
       corner. peak_hold bench (hold_buffer_settle). The sequencer bench's event/settle checks.
   * - 29
     - No power margin in HELD, and a missing ACK would hold it for ever.
     - serious
     - Hold buffer at 10 uA, on only in HELD, HELD_MAX, and the sequencer's idle counters clock-gated
       with its power taken from a recorded activity file.
     - held_power (event_channel at tt), sequencer_power (the flow's estimate from the logic bench's
       activity file), the sequencer bench's event/held_max check.

Review of the landed channel
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The reset's excursion at OUT grows with the leakage, so between about 15 and 36 pA at 8 us TRIG
       could reopen on a recovering baseline at slow_hot.
     - serious
     - BLANK gains half a peaking time for each halving of the last trip interval below 1 ms, up to two
       peaking times.
     - release bench: release_blank_margin_8us_25pa, a trip by 25 pA at 8 us, every corner, and
       overload_fault_8us. The leakage limits of each setting in the datasheet.
   * - B2
     - Ten times full scale was tested only at 2 us.
     - serious
     - None needed in the circuit.
     - release bench: overload_release_margin_8us, 222000 e at 8 us, every corner.
   * - B3
     - The sequencer bench missed 8 of 35 planted slips in FAULT, the leakage watch and retries.
     - serious
     - A check for each slip, and FAULT checked low in the request and TP tests. The bench also runs on
       the routed netlist.
     - logic_slips_missed (`make slips`, each slip a patch applied to a copy of the RTL), logic_failures on
       the RTL, the synthesised and the routed netlists.
   * - B4
     - 61 of the flow's 77 hold buffers sat on register-to-register paths because the setup uncertainty
       also applied to hold.
     - minor
     - 0.05 ns of hold uncertainty and no hold timing from the static and asynchronous inputs.
     - flow_hold_slow and flow_hold_fast with 9 hold buffers left.
   * - B5
     - RST_N released 2 us after a 1 us supply ramp left VBNF off VBN, failing startup.
     - serious
     - Ports tables: RST_N low 10 us after the supplies are up.
     - startup bench: RST_N released 10 us after the ramp.
