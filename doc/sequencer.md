# Reset sequencer

The reset sequencer closes the preamplifier reset switch after a comparator trip or a reset request. It also keeps the event trigger shut while the channel recovers. It is a synchronous state machine clocked at 10 MHz, written in SystemVerilog (rtl/reset_sequencer.sv) and synthesised onto sg13g2_stdcell at 1.2 V. Its settings are static pins, counted in clock cycles, and one 10-bit counter times every state. rst_lv, busy and fault come straight from flip-flops. trig is trig_in passed through an AND gate whose enable is registered.

The sequence follows the Kaptra channel architecture (section Reset and recovery) and the fixes of the design review of the channel plan for a trip during BLANK and for the event that causes a trip.

## States

| state | rst_lv | busy | trig | length | next |
|---|---|---|---|---|---|
| IDLE | 0 | 0 | trig_in | until a trip or a request | DELAY, or HOLD when delay is 0 |
| DELAY | 0 | 1 | trig_in, then gated for the guard | delay cycles | HOLD |
| HOLD | 1 | 1 | 0 | hold cycles, 1 when hold is 0 | BLANK, or the end of BLANK when blank is 0 |
| BLANK | 0 | 1 | 0 | blank cycles | IDLE or DELAY |

In IDLE a synchronised trip_lv that is high starts a sequence, and so does a rising edge of the synchronised reset_req.

## Ports

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | 10 MHz clock |
| rst_n | in | 1 | reset, asserted low without a clock, released on the clock |
| trip_lv | in | 1 | comparator trip, asynchronous |
| reset_req | in | 1 | reset request pin, asynchronous, rising edge |
| trig_in | in | 1 | event trigger from the discriminator |
| tp | in | 2 | peaking time, 00 2 us, 01 4 us, 10 6 us, 11 8 us |
| delay | in | 8 | DELAY length in cycles, 0 allowed |
| hold | in | 8 | HOLD length in cycles, 0 acts as 1 |
| blank | in | 10 | BLANK length in cycles, 0 allowed |
| rst_lv | out | 1 | closes the reset switch and the stage-1 clamp |
| trig | out | 1 | gated trigger |
| busy | out | 1 | high in DELAY, HOLD and BLANK, and in reset |
| fault | out | 1 | a reset that did not clear the trip |

## Timing rules

Cycles are counted in rising edges of clk.

- trip_lv and reset_req pass two flip-flops. DELAY starts, and busy rises, at the third rising edge after trip_lv or reset_req rises.
- DELAY lasts exactly delay cycles, HOLD hold cycles (1 when hold is 0) and BLANK blank cycles. A delay or blank of 0 skips that state.
- The guard is 30, 60, 90 or 120 cycles for tp 00 to 11, which is 1.5 peaking times. In DELAY trig follows trig_in for the first delay minus guard cycles and is gated for the last guard cycles. When delay is not longer than the guard, trig is gated for the whole DELAY. It stays gated through HOLD and BLANK.
- During HOLD the sequencer notes whether the synchronised trip went low. Because of the synchroniser, trip_lv must be low at a rising edge at least two cycles before HOLD ends, so hold must cover the settling of the reset plus two cycles.
- A request in IDLE starts a sequence, and a request in DELAY merges with the running one. A request in HOLD or BLANK is latched.
- At the end of BLANK the synchronised trip and the latched request decide what follows (table below). A chained DELAY keeps trig gated throughout, so trig does not reopen between the two resets. A new trip or a retry opens trig in DELAY as a trip from IDLE does.
- While rst_n is low, rst_lv and busy are high, trig is gated and fault is cleared, with no clock needed. Release passes two flip-flops. HOLD then starts at the second rising edge after rst_n rises and lasts hold cycles, and BLANK and the end-of-BLANK decision follow as usual.
- The synchronisers reset low. A trip_lv already high at release therefore counts as a new trip at the end of the first BLANK, not as a fault, and a reset_req held high through release counts as one request.

| trip at the end of BLANK | fell in HOLD | request latched | next | fault |
|---|---|---|---|---|
| low | either | no | IDLE | cleared |
| low | either | yes | chained DELAY | cleared |
| high | yes | no | DELAY (new trip) | kept |
| high | no | no | DELAY (retry) | set |
| high | either | yes | chained DELAY | set if the trip never fell |

## Co-simulation in ngspice

The channel benches run the gate-level netlist in ngspice through the XSPICE d_cosim model and Icarus Verilog (ivlng). rtl/sequencer_cosim.sv wraps the netlist in three ascending vectors, so the n-th bridge node drives bit n:

- pins[0:6] carries clk, rst_n, trip_lv, reset_req, trig_in, tp[1] and tp[0].
- setting[0:25] carries delay, hold and blank, each MSB first.
- status[0:3] carries rst_lv, trig, busy and fault.

ivlng carries at most 32 bits in one port, so the 33 input bits take two input vectors. Icarus keeps the declared port order, so the split is safe there. The image is compiled with sequencer_cosim named as its root, because d_cosim connects to the first top-level module that it finds.

The subcircuit sequencer in benches/lib/sequencer.spice belongs to the testbenches, not to the product. It holds the bridges and the d_cosim instance.

| item | value |
|---|---|
| ports | CLK RST_N RESET_REQ TRIP_LV TRIG_IN TP0 TP1 RST_LV TRIG BUSY FAULT VDDD VSS |
| parameters | delay, hold, blank in cycles (defaults 50, 50, 200) |
| inputs | threshold at vddd/2 from VSS, 50 ps bridge delay |
| outputs | 0 to vddd, 0.3 ns edges, 2 kohm series resistance |
| d_cosim output delay | 0.2 ns |
| image | $ROOT/build/logic/sequencer_cosim.vvp |

The outputs are referred to node 0, so VSS must be ground, and VDDD draws no current in this model. signoff runs ngspice in its own run folder and links the image named through $ROOT into that folder. A path relative to the project root is not found there.

## Building

`make logic` needs PDK_ROOT. It runs Yosys (logic/synth.tcl) onto the typical Liberty (sg13g2_stdcell_typ_1p20V_25C) and writes build/logic/reset_sequencer_gates.v with an area report. It then compiles the d_cosim image build/logic/sequencer_cosim.vvp with iverilog. `make clean` removes build/logic. iverilog reports "sorry: ifnone with an edge-sensitive path" for the kit's specify blocks. Those lines go to build/logic/iverilog.log and do not affect the zero-delay simulation.

| synthesis result, typical Liberty (make logic, build/logic/reset_sequencer_stat.txt) | value |
|---|---|
| cells | 247 |
| flip-flops | 28 sg13g2_dfrbpq_1 |
| area | 3602 um² |

The library has no plain set flip-flop, so rst_lv and busy, which power up high, are reset flip-flops with inverters. Yosys re-encodes the four states one-hot.

## Verification

benches/sequencer_smoke.sp drives the subcircuit with a 10 MHz clock through 50 ohm and 1 ns edges, with delay 20, hold 30 and blank 40. It releases rst_n at 1.03 us, raises trip_lv at 10.03 us and drops it in HOLD, and pulses reset_req at 25.03 us. It also sends one trigger in IDLE and one in BLANK. The table comes from `signoff sim signoff/kaptra.toml sequencer_smoke --corner C`, one call for each corner, run on 2026-12-21. A single call with tt,slow,fast stops with an error, because the deck uses {vddd} but not {vdd}, which differs between those corners.

| figure | tt | slow | fast | expected |
|---|---|---|---|---|
| rst_pulses | 2 | 2 | 2 | 2 |
| rst_width_us, req_width_us | 3 | 3 | 3 | 3.0 (30 cycles) |
| hold_cycles | 30 | 30 | 30 | 30 |
| power_hold_us | 3.12 | 3.12 | 3.12 | 3.1 to 3.2 (hold plus release) |
| req_busy_us | 9 | 9 | 9 | 9.0 (90 cycles) |
| trig_pulses | 1 | 1 | 1 | 1 (the IDLE trigger) |
| fault_level | 0 | 0 | 0 | 0 |
| rst_lv_high_v | 1.2 | 1.08 | 1.32 | vddd |

The self-checking Icarus bench (logic rows) and the OpenROAD flow (flow rows) are not written yet, so those rows stay open.
