# Reset sequencer

The reset sequencer closes the preamplifier reset switch and the stage-1 clamp after a comparator trip, a reset request or a change of the peaking time pins. It applies the peaking time to the shaper banks, keeps the event trigger shut while the channel recovers, and flags a leakage current that trips the channel too often. It is a synchronous state machine clocked at 10 MHz, written in SystemVerilog (rtl/reset_sequencer.sv) and synthesised onto sg13g2_stdcell at 1.2 V. Its settings are static pins, counted in clock cycles. One 10-bit counter times every state, and a 12-bit counter times the intervals between trips. rst_lv, clamp_lv, tpa, busy and fault come straight from flip-flops. trig is trig_in passed through an AND gate whose enable is registered.

The sequence follows the Kaptra channel architecture (section Reset and recovery) and the fixes of the design review of the channel plan for a trip during BLANK, for the event that causes a trip, for the reset switch and clamp opening on one edge, and for a TP change while TRIG is open.

## States

| state | rst_lv | clamp_lv | busy | trig | length | next |
|---|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | trig_in | until a trip, a request or a TP change | DELAY, or HOLD when delay is 0 |
| DELAY | 0 | 0 | 1 | trig_in, then gated for the guard | delay cycles | HOLD |
| HOLD | 1 | 1 | 1 | 0 | hold cycles, 1 when hold is 0 | CLAMP |
| CLAMP | 0 | 1 | 1 | 0 | clamp cycles, twice that when bank units are added | BLANK |
| BLANK | 0 | 0 | 1 | 0 | blank cycles | IDLE or DELAY |

A clamp or blank of 0 skips that state, so HOLD can lead straight to BLANK or to the end of BLANK. In IDLE a synchronised trip_lv that is high starts a sequence, and so do a rising edge of the synchronised reset_req and a synchronised tp that differs from tpa.

## Ports

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | 10 MHz clock |
| rst_n | in | 1 | reset, asserted low without a clock, released on the clock |
| trip_lv | in | 1 | comparator trip, asynchronous |
| reset_req | in | 1 | reset request pin, asynchronous, rising edge |
| trig_in | in | 1 | event trigger from the discriminator |
| tp | in | 2 | peaking time pins, 00 2 us, 01 4 us, 10 6 us, 11 8 us, asynchronous |
| delay | in | 8 | DELAY length in cycles, 0 allowed |
| hold | in | 8 | HOLD length in cycles, 0 acts as 1 |
| clamp | in | 8 | CLAMP length in cycles, 0 allowed |
| blank | in | 10 | BLANK length in cycles, 0 allowed |
| rst_lv | out | 1 | closes the reset switch |
| clamp_lv | out | 1 | closes the stage-1 clamp |
| tpa | out | 2 | applied peaking time for the shaper banks, coded as tp |
| trig | out | 1 | gated trigger |
| busy | out | 1 | high in DELAY, HOLD, CLAMP and BLANK, and in reset |
| fault | out | 1 | a reset that did not clear the trip, or a leakage overload |

## Applied peaking time

The shaper banks follow tpa, never the pins. A change is applied only while the reset switch is open and the stage-1 clamp is closed, so no bank unit is switched while TRIG is open.

- tp passes two flip-flops of its own. They reset to 11, as tpa does.
- tpa takes the synchronised tp at the end of HOLD, where CLAMP starts. With clamp 0 it does so at the same edge, and clamp_lv then falls with rst_lv.
- A new value that sets a bit that tpa did not have, (tp & ~tpa) != 0, adds bank units. That CLAMP then lasts 2 × clamp cycles (up to 510), because the added units arrive uncharged and need about 10 R1·C1 of the new setting to clear.
- While rst_n is low tpa is 11, with no clock needed, so power-up and RST_N only ever remove units.
- The two tp bits are synchronised separately. A change of both bits can pass through an intermediate code, which at worst is applied and then replaced by one more sequence.

The settings below follow tpa. The guard is 1.5 peaking times and the interval limit is 70 τ, with τ half the peaking time.

| tpa | peaking time | guard (cycles) | interval limit L (cycles) |
|---|---|---|---|
| 00 | 2 us | 30 | 700 |
| 01 | 4 us | 60 | 1400 |
| 10 | 6 us | 90 | 2100 |
| 11 | 8 us | 120 | 2800 |

## Timing rules

Cycles are counted in rising edges of clk.

- trip_lv, reset_req and tp pass two flip-flops. DELAY starts, and busy rises, at the third rising edge after trip_lv or reset_req rises or tp changes.
- DELAY lasts exactly delay cycles, HOLD hold cycles (1 when hold is 0), CLAMP clamp or 2 × clamp cycles and BLANK blank cycles.
- In DELAY trig follows trig_in for the first delay minus guard cycles and is gated for the last guard cycles. When delay is not longer than the guard, trig is gated for the whole DELAY. It stays gated through HOLD, CLAMP and BLANK. A DELAY started by a TP change uses the guard of the setting still applied.
- During HOLD and CLAMP the sequencer notes whether the synchronised trip went low. Because of the synchroniser, trip_lv must be low at a rising edge at least two cycles before CLAMP ends (HOLD when clamp is 0), so hold and clamp together must cover the settling of the reset plus two cycles.
- A request in IDLE starts a sequence, and a request in DELAY merges with the running one. A request in HOLD, CLAMP or BLANK is latched.
- A TP change in DELAY or HOLD is applied by the running sequence. A later one is still pending at the end of BLANK, where it acts as a latched request.
- At the end of BLANK the synchronised trip and the latched request decide what follows (table below). A chained DELAY keeps trig gated throughout, so trig does not reopen between the two resets. A new trip or a retry opens trig in DELAY as a trip from IDLE does.
- While rst_n is low, rst_lv, clamp_lv and busy are high, tpa is 11, trig is gated and fault is cleared, with no clock needed. Release passes two flip-flops. HOLD then starts at the second rising edge after rst_n rises and lasts hold cycles, and CLAMP, which applies tp, BLANK and the end-of-BLANK decision follow as usual.
- The trip and request synchronisers reset low. A trip_lv already high at release therefore counts as a new trip at the end of the first BLANK, not as a fault, and a reset_req held high through release counts as one request.

| trip at the end of BLANK | fell in HOLD or CLAMP | request latched or TP pending | next | fault |
|---|---|---|---|---|
| low | either | no | IDLE | cleared |
| low | either | yes | chained DELAY | cleared |
| high | yes | no | DELAY (new trip) | kept |
| high | no | no | DELAY (retry) | set |
| high | either | yes | chained DELAY | set if the trip never fell |

The fault in this table is the retry fault. The overload below is ORed into the same flip-flop.

## Leakage overload

A sequence that starts with the synchronised trip high is a trip start. That covers a trip from IDLE and every end of BLANK with the trip high (new trip, retry, or either with a latched request). Requests and TP changes are not trip starts.

- The interval counter holds the cycles since the last trip start and stops at L of the current tpa.
- A trip start less than L cycles after the previous one counts a short interval, up to 4. Every trip start restarts the counter.
- When the counter reaches L the count of short intervals clears.
- overload is asserted while the count is 4. fault therefore rises at the trip start that ends the fourth short interval in a row and falls exactly L cycles after the last trip start, unless the retry fault holds it.
- After rst_n no interval is timed until the first trip start, so the first trip after power-up is never short.

## Co-simulation in ngspice

The channel benches run the gate-level netlist in ngspice through the XSPICE d_cosim model and Icarus Verilog (ivlng). rtl/sequencer_cosim.sv wraps the netlist in four ascending vectors, so the n-th bridge node drives bit n:

- pins[0:6] carries clk, rst_n, trip_lv, reset_req, trig_in, tp[1] and tp[0].
- setting[0:25] carries delay, hold and blank, each MSB first.
- clamp_setting[0:7] carries clamp, MSB first.
- status[0:6] carries rst_lv, clamp_lv, tpa[1], tpa[0], trig, busy and fault.

ivlng carries at most 32 bits in one port, so the 41 input bits take three input vectors. Icarus keeps the declared port order, so the split is safe there. The image is compiled with sequencer_cosim named as its root, because d_cosim connects to the first top-level module that it finds.

The subcircuit sequencer in benches/lib/sequencer.spice belongs to the testbenches, not to the product. It holds the bridges and the d_cosim instance.

| item | value |
|---|---|
| ports | CLK RST_N RESET_REQ TRIP_LV TRIG_IN TP0 TP1 RST_LV CLAMP_LV TPA0 TPA1 TRIG BUSY FAULT VDDD VSS |
| parameters | delay, hold, clamp, blank in cycles (defaults 50, 50, 60, 200) |
| CLK | a digital (event) node from the bench, no bridge |
| other inputs | threshold at vddd/2 from VSS, 50 ps bridge delay |
| outputs | 0 to vddd, 0.3 ns edges, 2 kohm series resistance |
| d_cosim output delay | 1 ns |
| image | $ROOT/build/logic/sequencer_cosim.vvp |

The outputs are referred to node 0, so VSS must be ground, and VDDD draws no current in this model. signoff runs ngspice in its own run folder and links the image named through $ROOT into that folder. A path relative to the project root is not found there.

The 1 ns output delay stands for the clock-to-output time of the flip-flops and output buffers. It is longer than the first time step of a run, so the reset values that Icarus gives at the start land ahead of the analog time. With 0.2 ns, d_cosim warned of an output scheduled with an impossible delay at 0.2 ns into every run.

The channel benches include benches/lib/sequencer_rig.spice. Its 10 MHz clock lives in the event domain: an XSPICE NAND with 50 ns of delay feeds its own output back and starts when an enable rises at 20.55 ns, so CLK rises at 120.55 ns and every 100 ns after. No analog node reads CLK. An analog clock with 1 ns edges cut the time step at each of its four corners a cycle, and the channel bench at tt took 47,619 time points with it against 9,179 without it (`signoff sim signoff/kaptra.toml channel --corner tt`, schematic with the extracted core, 2026-12-23). With XSPICE devices in a deck ngspice cuts trtol from 7 to 1. The rig sets it back to 7 (`.options xtrtol=7`), because steps that fine at a level shifter's switching stopped runs with "timestep too small".

d_cosim gives 0 on every output at the operating point, and its first outputs arrive 1 ns later. The rig's switches hold RST_LV, CLAMP_LV, TPA0 and TPA1 at vddd, their reset values, until 2.5 ns, while RST_N is low. A bench that includes the rig must define ndelay, nhold, nclamp and nblank.

## Building

`make cosim` needs PDK_ROOT. It runs Yosys (logic/synth.tcl) onto the typical Liberty (sg13g2_stdcell_typ_1p20V_25C) and writes build/logic/reset_sequencer_gates.v with an area report. It then compiles the d_cosim image build/logic/sequencer_cosim.vvp with iverilog. `make clean` removes build/logic. iverilog reports "sorry: ifnone with an edge-sensitive path" for the kit's specify blocks. Those lines go to build/logic/iverilog.log and do not affect the zero-delay simulation.

| synthesis result, typical Liberty (make cosim, build/logic/reset_sequencer_stat.txt) | value |
|---|---|
| cells | 423 |
| flip-flops | 54 sg13g2_dfrbpq_1 |
| area | 6312 um² |

The library has no plain set flip-flop, so rst_lv, clamp_lv, busy, tpa and the tp synchroniser, which power up high, are reset flip-flops with inverters. Yosys re-encodes the five states one-hot.

## Verification

The subcircuit runs inside the channel benches (recovery, channel, tp_change, startup and overload) at every corner. The recovery bench prints the hold, clamp and blank lengths after a request, and the rows judge the end of BLANK against OUT's settling, the resets for one trip, the TP change and the leakage overload. The self-checking Icarus bench below tests the logic itself on the RTL and on the gate-level netlist.

## Testbench and flow

`make logic` synthesises the RTL afresh and runs the self-checking Icarus testbench (logic/sequencer_tb.sv) on the RTL and on the gate-level netlist, around a behavioural channel (logic/channel_side.sv) with leakage drift, events, a comparator with 20 mV of hysteresis and 50 ns of delay, and a 10 MHz clock. It makes 133 checks on each netlist: the reset test, every phase length for seven settings with zeros and the largest values, the trigger window at all four settings (sequencer_trig_window_check), a request in each state (sequencer_request_state_check), trips that fall late or never, the leakage overload and its clearing, TP changes in each state, RST_N in each state, and no X or Z on any output after RST_N has been low. The run of 2026-12-22 gave 0 failures of 266 checks.

`make flow` runs the platform's OpenROAD flow at 10 MHz (flow/run.sh, about 2.5 minutes on 2 cores). Routing and antenna checks are clean. The slack, timed at the slow and at the fast Liberty in sessions of their own with a 5 % derate, is 58.82/0.477 ns (setup/hold) slow and 59.38/0.090 ns fast. The placed cell area is 9981 um² on a 20140 um² core, and the power is 73 uW at 10 MHz with inputs at 0.1 transitions a cycle. The flow's slow and fast Liberty are 1.08 V at 125 C and 1.32 V at -40 C, and both corners use the one SPEF that the platform's extraction rules give.
