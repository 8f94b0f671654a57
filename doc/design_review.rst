Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan and the specification added four cases
(rows 15 to 18). Each row gives the failing case, its severity, the fix that the design carries, and the
bench or run that covers it. A row whose cover is not built yet says so.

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
     - Nominal peaking time centred at 0.993 of the setting with the op-amp delay included. Thick-oxide C1
       is still to be weighed.
     - peaking rows at every corner. The crossing runs are not yet built (corner closure).
   * - 5
     - A deposit of 84,000 e or leakage above 0.35 nA crosses VTH during BLANK, and a sequencer that
       re-arms only after TRIP_LV falls stays dead.
     - serious
     - A trip seen low during HOLD and high at the end of BLANK is a new trip. One never seen low sets
       FAULT and is retried.
     - Built into the sequencer RTL. The self-checking Icarus bench (logic_failures) and the 1 nA channel
       run are not yet built.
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
     - Not yet built (datasheet).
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
     - TRIG is gated for the whole of DELAY, so the event that DELAY protects gets no trigger. About 36 %
       of full-scale events are lost against 2.6 % at 5.9 keV.
     - serious
     - TRIG stays open in DELAY until 1.5 peaking times remain, then is gated through HOLD and BLANK.
     - Built into the sequencer RTL. The Icarus check with TRIG_IN one peaking time after the trip is not
       yet built (sequencer bench).
   * - 16
     - No bench puts a full-scale event near the reset threshold, where the headroom is least.
     - serious
     - The linearity bench also takes a full-scale charge from just below VTH (a bench pump stops 15 mV
       below it, and PA_OUT ends 8 mV below in the schematic linearity run at tt) and reports the worse
       figure. The recovery bench starts its reset from that level.
     - linearity (nonlinearity_top_pct, full_scale_top_v) and recovery.
   * - 17
     - Unused C2 and C4 units with free plates on VBL couple OUT into the op-amps' positive inputs, about
       20 % positive feedback and a 5 MHz pole in the loop.
     - serious
     - Free plates of unused C2 and C4 units are tied to VSS, never to VBL.
     - shaper_loop bench with the real vbl block.
   * - 18
     - A RESET_REQ during HOLD or BLANK is dropped, while a change of TP relies on it.
     - serious
     - A request after HOLD has begun is latched, and a new sequence starts at the end of BLANK with TRIG
       kept shut.
     - Built into the sequencer RTL. The Icarus check of a request in each state is not yet built
       (sequencer bench).
