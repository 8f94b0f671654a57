// Self-checking bench of the reset sequencer around a behavioural channel.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int MAX_CYCLES   = 40000;   // watchdog, far above the planned run
  localparam int MAX_SEGMENTS = 4096;
  localparam int MAX_EDGES    = 256;
  localparam real VTH         = 2.75;

  // Phases as the outputs show them. WAIT is busy with the switch and the
  // clamp open, which is DELAY or BLANK.
  localparam int RESET = 0, IDLE = 1, WAIT = 2, HOLD = 3, CLAMP = 4;

  // CLOCK
  logic clk      = 1'b0;
  logic clock_on = 1'b0;
  int   cycle    = 0;    // rising edges so far

  always #50 clk = clock_on ? ~clk : 1'b0;
  always @(posedge clk) cycle = cycle + 1;

  // SEQUENCER AND CHANNEL
  logic       rst_n     = 1'b1;
  logic       reset_req = 1'b0;
  logic [1:0] tp        = 2'b11;
  logic [7:0] delay     = 8'd20;
  logic [7:0] hold      = 8'd30;
  logic [7:0] clamp     = 8'd15;
  logic [9:0] blank     = 10'd40;
  logic       trip_lv, trig_in;
  logic       rst_lv, clamp_lv, trig, busy, fault;
  logic [1:0] tpa;

  reset_sequencer dut (
      .clk, .rst_n, .trip_lv, .reset_req, .trig_in, .tp, .delay, .hold, .clamp, .blank,
      .rst_lv, .clamp_lv, .tpa, .trig, .busy, .fault
  );

  channel_side channel (.rst_lv, .tpa, .trip_lv, .trig_in);

  // CHECKS
  int checks   = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks = checks + 1;
    if (ok) $display("PASS %s: %s", name, detail);
    else begin
      failures = failures + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Each change is sampled 1 ps later, so a zero-delay glitch inside one
  // time step is not counted but any X or Z that stays is.
  logic armed    = 1'b0;   // rst_n has been low
  int   unknowns = 0;

  task automatic sample_outputs;
    if (armed && (^{rst_lv, clamp_lv, tpa, trig, busy, fault}) === 1'bx)
      unknowns = unknowns + 1;
  endtask

  always @(rst_lv, clamp_lv, tpa, trig, busy, fault) #0.001 sample_outputs();
  always @(negedge clk) sample_outputs();

  task automatic check_unknowns(input string label, input int unknowns_before);
    check($sformatf("no_unknown_outputs/%s", label), unknowns == unknowns_before,
          $sformatf("%0d unknown samples on rst_lv clamp_lv tpa trig busy fault", unknowns - unknowns_before));
  endtask

  // RECORD
  // One sample per cycle at the falling edge, grouped into runs of one phase.
  int seg_phase [MAX_SEGMENTS];
  int seg_start [MAX_SEGMENTS];
  int seg_length[MAX_SEGMENTS];
  int seg_open  [MAX_SEGMENTS];   // cycles with trig high
  int seg_fault [MAX_SEGMENTS];   // cycles with fault high
  int seg_tpa_first[MAX_SEGMENTS];
  int seg_tpa_last [MAX_SEGMENTS];
  int segments = 0;

  int trig_pulses = 0;
  always @(posedge trig) if (armed) trig_pulses = trig_pulses + 1;

  int busy_rise [MAX_EDGES];
  int fault_rise[MAX_EDGES];
  int fault_fall[MAX_EDGES];
  int busy_rises = 0, fault_rises = 0, fault_falls = 0;

  int   tpa_moves = 0, tpa_bad_moves = 0, tpa_bad_cycle = -1;
  logic last_rst_n = 1'b0, last_busy = 1'b0, last_fault = 1'b0;
  logic last_rst_lv = 1'b0, last_clamp_lv = 1'b0;
  logic [1:0] last_tpa = 2'b11;

  always @(negedge clk) begin : record
    int phase;
    if (rst_n !== 1'b1) phase = RESET;
    else if (busy !== 1'b1) phase = IDLE;
    else if (rst_lv === 1'b1) phase = HOLD;
    else if (clamp_lv === 1'b1) phase = CLAMP;
    else phase = WAIT;

    if (segments > 0 && seg_phase[segments - 1] == phase)
      seg_length[segments - 1] = seg_length[segments - 1] + 1;
    else if (segments < MAX_SEGMENTS) begin
      seg_phase[segments]     = phase;
      seg_start[segments]     = cycle;
      seg_length[segments]    = 1;
      seg_open[segments]      = 0;
      seg_fault[segments]     = 0;
      seg_tpa_first[segments] = tpa;
      segments = segments + 1;
    end else begin
      $display("ABORT segment record full at cycle %0d", cycle);
      $finish(0);
    end
    if (trig === 1'b1) seg_open[segments - 1] = seg_open[segments - 1] + 1;
    if (fault === 1'b1) seg_fault[segments - 1] = seg_fault[segments - 1] + 1;
    seg_tpa_last[segments - 1] = tpa;

    if (busy_rises == MAX_EDGES || fault_rises == MAX_EDGES || fault_falls == MAX_EDGES) begin
      $display("ABORT edge record full at cycle %0d", cycle);
      $finish(0);
    end
    if (rst_n === 1'b1 && last_rst_n === 1'b1) begin
      if (busy === 1'b1 && last_busy === 1'b0) begin
        busy_rise[busy_rises] = cycle;
        busy_rises = busy_rises + 1;
      end
      if (fault === 1'b1 && last_fault === 1'b0) begin
        fault_rise[fault_rises] = cycle;
        fault_rises = fault_rises + 1;
      end
      if (fault === 1'b0 && last_fault === 1'b1) begin
        fault_fall[fault_falls] = cycle;
        fault_falls = fault_falls + 1;
      end

      // The applied setting may only move on the edge where the reset
      // switch opens with the clamp closed or opening.
      if (tpa !== last_tpa) begin
        tpa_moves = tpa_moves + 1;
        if (!(last_rst_lv === 1'b1 && last_clamp_lv === 1'b1 && rst_lv === 1'b0)) begin
          tpa_bad_moves = tpa_bad_moves + 1;
          tpa_bad_cycle = cycle;
        end
      end
    end

    last_rst_n    = rst_n;
    last_busy     = busy;
    last_fault    = fault;
    last_rst_lv   = rst_lv;
    last_clamp_lv = clamp_lv;
    last_tpa      = tpa;
  end

  // WATCHDOG
  // A bench that stops early prints no END line, which the log reader fails.
  initial begin
    wait (cycle >= MAX_CYCLES);
    $display("ABORT cycle limit %0d reached", MAX_CYCLES);
    $finish(0);
  end

  // STIMULUS HELPERS
  // Every stimulus lands 7 ns after a falling edge, away from both clock
  // edges and from the channel's 10 ns steps.
  task automatic next_cycle(input int count);
    repeat (count) @(negedge clk);
    #7;
  endtask

  // Waits for busy, then for IDLE, so that a sequence still passing the
  // synchronisers is not taken for its end.
  task automatic wait_idle(input int limit, output bit ok);
    int waited;
    bit started;
    waited = 0;
    started = 1'b0;
    ok = 1'b0;
    while (!ok && waited < limit) begin
      @(negedge clk);
      #1;
      if (busy === 1'b1) started = 1'b1;
      if (started && busy === 1'b0 && rst_n === 1'b1) ok = 1'b1;
      waited = waited + 1;
    end
    #6;
  endtask

  task automatic pulse_request;
    reset_req = 1'b1;
    next_cycle(2);
    reset_req = 1'b0;
  endtask

  task automatic settings(input int delay_cycles, hold_cycles, clamp_cycles, blank_cycles);
    delay = delay_cycles;
    hold  = hold_cycles;
    clamp = clamp_cycles;
    blank = blank_cycles;
  endtask

  // RST_N low for four cycles, then release with the given pins and run the
  // release sequence out, so that every case starts from a known state.
  task automatic power_up(input logic [1:0] pins);
    bit ok;
    channel.switch_stuck_open = 1'b0;
    channel.leakage = 10e-12;
    rst_n = 1'b0;
    armed = 1'b1;
    next_cycle(4);
    tp = pins;
    rst_n = 1'b1;
    wait_idle(2000, ok);
    next_cycle(5);
  endtask

  // Places PA_OUT 5 mV under VTH and adds an event that crosses it.
  task automatic trip_event(input real electrons);
    channel.place(VTH - 0.005);
    channel.charge(electrons);
  endtask

  // SEQUENCE READER
  // Reads one sequence from segment first: an optional WAIT (DELAY), HOLD,
  // an optional CLAMP and an optional WAIT (BLANK, with a chained DELAY when
  // HOLD follows). next_index is the segment that follows, -1 when none.
  task automatic read_sequence(input int first, output int delay_len, hold_len, clamp_len,
                               wait_len, next_index);
    int index;
    index = first;
    delay_len = 0;
    hold_len = -1;
    clamp_len = 0;
    wait_len = 0;
    next_index = -1;
    if (index < segments && seg_phase[index] == WAIT) begin
      delay_len = seg_length[index];
      index = index + 1;
    end
    if (index < segments && seg_phase[index] == HOLD) begin
      hold_len = seg_length[index];
      index = index + 1;
      if (index < segments && seg_phase[index] == CLAMP) begin
        clamp_len = seg_length[index];
        index = index + 1;
      end
      if (index < segments && seg_phase[index] == WAIT) begin
        wait_len = seg_length[index];
        index = index + 1;
      end
      if (index < segments) next_index = index;
    end
  endtask

  function automatic string phase_name(input int phase);
    case (phase)
      RESET:   return "RESET";
      IDLE:    return "IDLE";
      WAIT:    return "WAIT";
      HOLD:    return "HOLD";
      CLAMP:   return "CLAMP";
      default: return "none";
    endcase
  endfunction

  function automatic int phase_at(input int index);
    return (index >= 0 && index < segments) ? seg_phase[index] : -1;
  endfunction

  function automatic int faults_between(input int first, input int last);
    int total;
    total = 0;
    for (int index = first; index <= last && index < segments; index++)
      total = total + seg_fault[index];
    return total;
  endfunction

  function automatic int holds_between(input int first, input int last);
    int total;
    total = 0;
    for (int index = first; index <= last && index < segments; index++)
      if (seg_phase[index] == HOLD) total = total + 1;
    return total;
  endfunction

  function automatic int guard_of(input logic [1:0] setting);
    return 30 * (setting + 1);
  endfunction

  // RESET TEST
  task automatic reset_test;
    int unknowns_before, mark, release_cycle, delay_run, hold_run, clamp_run, wait_run, next_index;
    bit ok, quiet;
    unknowns_before = unknowns;

    // Reset without a clock, from power-up with every register unknown.
    tp = 2'b01;
    channel.trig_force = 1'b1;
    rst_n = 1'b0;
    armed = 1'b1;
    #500;
    check("reset_test/outputs_without_clock",
          rst_lv === 1'b1 && clamp_lv === 1'b1 && busy === 1'b1 && tpa === 2'b11 &&
          trig === 1'b0 && fault === 1'b0,
          $sformatf("rst_lv %b clamp_lv %b busy %b tpa %b trig %b fault %b, expected 1 1 1 11 0 0",
                    rst_lv, clamp_lv, busy, tpa, trig, fault));

    clock_on = 1'b1;
    next_cycle(6);
    quiet = (rst_lv === 1'b1 && clamp_lv === 1'b1 && busy === 1'b1 && tpa === 2'b11 && trig === 1'b0);
    check("reset_test/outputs_held_with_clock", quiet,
          $sformatf("after 6 clock cycles in reset rst_lv %b clamp_lv %b busy %b tpa %b trig %b",
                    rst_lv, clamp_lv, busy, tpa, trig));

    // Release: HOLD from the second rising edge, then CLAMP applies tp.
    mark = segments;
    release_cycle = cycle;
    rst_n = 1'b1;
    wait_idle(400, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check("reset_test/hold_after_release",
          hold_run >= 0 && seg_start[mark] + hold_run - release_cycle == 2 + hold,
          $sformatf("rst_lv falls %0d cycles after release, expected %0d",
                    seg_start[mark] + hold_run - release_cycle, 2 + hold));
    check("reset_test/tp_applied_at_clamp_start",
          hold_run >= 0 && seg_tpa_last[mark] == 2'b11 && seg_tpa_first[mark + 1] == 2'b01,
          $sformatf("tpa %0d in the last HOLD cycle and %0d in the first CLAMP cycle, expected 3 and 1",
                    seg_tpa_last[mark], seg_tpa_first[mark + 1]));
    check("reset_test/clamp_after_release", clamp_run == clamp,
          $sformatf("CLAMP %0d cycles, expected %0d (11 to 01 removes units)", clamp_run, clamp));
    check("reset_test/blank_after_release", wait_run == blank && phase_at(next_index) == IDLE,
          $sformatf("BLANK %0d cycles then %s, expected %0d then IDLE", wait_run, phase_name(phase_at(next_index)), blank));
    channel.trig_force = 1'b0;
    check_unknowns("reset_test", unknowns_before);
  endtask

  // A trip_lv already high at release is a new trip at the end of the first
  // BLANK, and only the reset after it can set the retry fault.
  task automatic trip_at_release_test;
    int unknowns_before, mark, delay_run, hold_run, clamp_run, wait_run, next_index;
    int delay_run2, hold_run2, clamp_run2, wait_run2, next_index2;
    bit ok;
    unknowns_before = unknowns;
    settings(20, 30, 15, 40);
    rst_n = 1'b0;
    channel.switch_stuck_open = 1'b1;
    channel.place(VTH + 0.05);
    next_cycle(4);
    mark = segments;
    rst_n = 1'b1;
    next_cycle(2 + 30 + 15 + 40 + 20 + 30 + 15 + 40 + 20 + 5);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    read_sequence(next_index, delay_run2, hold_run2, clamp_run2, wait_run2, next_index2);
    check("reset_test/trip_high_at_release_is_new_trip",
          wait_run == 40 + 20 && phase_at(next_index) == HOLD && faults_between(mark, next_index) == 0,
          $sformatf("first WAIT %0d cycles then %s, %0d fault cycles up to it, expected 60 (BLANK and DELAY), HOLD and 0",
                    wait_run, phase_name(phase_at(next_index)), faults_between(mark, next_index)));
    check("reset_test/trip_never_falls_after_release_sets_fault",
          next_index2 > 0 && seg_fault[next_index2 - 1] == 20,
          $sformatf("fault high %0d cycles of the retry DELAY, expected 20",
                    (next_index2 > 0) ? seg_fault[next_index2 - 1] : -1));
    channel.switch_stuck_open = 1'b0;
    wait_idle(1000, ok);
    check_unknowns("trip_at_release", unknowns_before);
  endtask

  // STATE LENGTHS
  task automatic length_case(input string label, input int delay_cycles, hold_cycles, clamp_cycles, blank_cycles);
    int mark, stimulus, delay_run, hold_run, clamp_run, wait_run, next_index;
    bit ok;
    settings(delay_cycles, hold_cycles, clamp_cycles, blank_cycles);
    next_cycle(3);
    mark = segments;
    stimulus = cycle;
    pulse_request();
    wait_idle(3000, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check($sformatf("lengths/%s/start", label), ok && mark < segments && seg_start[mark] - stimulus == 3,
          $sformatf("busy at rising edge %0d after the request, expected 3",
                    (mark < segments) ? seg_start[mark] - stimulus : -1));
    check($sformatf("lengths/%s/delay", label), delay_run == delay_cycles,
          $sformatf("DELAY %0d cycles, expected %0d", delay_run, delay_cycles));
    check($sformatf("lengths/%s/hold", label), hold_run == ((hold_cycles == 0) ? 1 : hold_cycles),
          $sformatf("HOLD %0d cycles, expected %0d", hold_run, (hold_cycles == 0) ? 1 : hold_cycles));
    check($sformatf("lengths/%s/clamp", label), clamp_run == clamp_cycles,
          $sformatf("CLAMP %0d cycles, expected %0d", clamp_run, clamp_cycles));
    check($sformatf("lengths/%s/blank", label), wait_run == blank_cycles && phase_at(next_index) == IDLE,
          $sformatf("BLANK %0d cycles then %s, expected %0d then IDLE", wait_run, phase_name(phase_at(next_index)), blank_cycles));
  endtask

  task automatic length_test;
    int unknowns_before;
    unknowns_before = unknowns;
    power_up(2'b11);
    length_case("d20_h30_c15_b40", 20, 30, 15, 40);
    length_case("all_zero", 0, 0, 0, 0);
    length_case("all_one", 1, 1, 1, 1);
    length_case("d0_h7_c0_b9", 0, 7, 0, 9);
    length_case("d5_h0_c3_b0", 5, 0, 3, 0);
    length_case("d3_h2_c0_b0", 3, 2, 0, 0);
    length_case("largest", 255, 255, 255, 1023);
    check_unknowns("lengths", unknowns_before);
  endtask

  // TRIGGER WINDOW
  // trig follows trig_in in DELAY until 1.5 peaking times remain. With a
  // DELAY of 2.5 peaking times the tripping event's own trigger, one
  // peaking time later, must pass. With a DELAY no longer than the guard
  // nothing passes.
  task automatic window_case(input string label, input logic [1:0] pins, input int delay_cycles,
                             input int passes);
    string name;
    int mark, event_cycle, delay_run, hold_run, clamp_run, wait_run, next_index;
    int pulses_before, open_cycles;
    bit ok;
    real peaking;
    name = $sformatf("sequencer_trig_window_check/%s", label);
    peaking = 2000.0 * (pins + 1);
    power_up(pins);
    settings(delay_cycles, 30, 15, 40);

    // the event's own trigger
    mark = segments;
    event_cycle = cycle;
    pulses_before = trig_pulses;
    trip_event(22200.0);
    wait_idle(delay_cycles + 400, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check({name, "/trip_start"}, mark < segments && seg_start[mark] - event_cycle == 4 && delay_run == delay_cycles,
          $sformatf("DELAY from cycle %0d after the event for %0d cycles, expected 4 and %0d",
                    (mark < segments) ? seg_start[mark] - event_cycle : -1, delay_run, delay_cycles));
    check({name, "/event_trigger"}, trig_pulses - pulses_before == passes,
          $sformatf("%0d trig pulses for the tripping event (TRIG_IN %.0f ns after it), expected %0d",
                    trig_pulses - pulses_before, peaking, passes));

    // trig_in one peaking time after TRIP_LV rises, with no event of its own
    next_cycle(3);
    pulses_before = trig_pulses;
    channel.place(VTH + 0.01);
    @(posedge trip_lv);
    #(peaking);
    channel.trig_force = 1'b1;
    #100;
    channel.trig_force = 1'b0;
    wait_idle(delay_cycles + 400, ok);
    check({name, "/trigger_one_peaking_time_after_trip"}, trig_pulses - pulses_before == passes,
          $sformatf("%0d trig pulses with TRIG_IN %.0f ns after TRIP_LV rises, expected %0d",
                    trig_pulses - pulses_before, peaking, passes));

    // trig_in held high shows the gate cycle by cycle
    next_cycle(3);
    channel.trig_force = 1'b1;
    next_cycle(2);
    mark = segments;
    trip_event(22200.0);
    wait_idle(delay_cycles + 400, ok);
    channel.trig_force = 1'b0;
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    open_cycles = (delay_cycles > guard_of(pins)) ? delay_cycles - guard_of(pins) : 0;
    check({name, "/open_cycles"},
          phase_at(mark) == WAIT && seg_open[mark] == open_cycles && delay_run == delay_cycles,
          $sformatf("trig open %0d of %0d DELAY cycles, expected %0d (guard %0d)",
                    seg_open[mark], delay_run, open_cycles, guard_of(pins)));
    check({name, "/gated_after_guard"},
          hold_run > 0 && seg_open[mark + 1] == 0 && seg_open[mark + 2] == 0 && seg_open[mark + 3] == 0 &&
          phase_at(next_index) == IDLE,
          $sformatf("trig open %0d, %0d and %0d cycles in HOLD, CLAMP and BLANK, expected 0",
                    seg_open[mark + 1], seg_open[mark + 2], seg_open[mark + 3]));
  endtask

  task automatic window_test;
    int unknowns_before;
    unknowns_before = unknowns;
    window_case("tp00_delay50", 2'b00, 50, 1);
    window_case("tp01_delay100", 2'b01, 100, 1);
    window_case("tp10_delay150", 2'b10, 150, 1);
    window_case("tp11_delay200", 2'b11, 200, 1);
    window_case("tp00_delay31", 2'b00, 31, 0);
    window_case("tp00_delay30", 2'b00, 30, 0);
    check_unknowns("sequencer_trig_window_check", unknowns_before);
  endtask

  // RESET REQUEST IN EACH STATE
  // A second request raised offset cycles after the first lands in the
  // state that holds cycle offset + 2 of the sequence. At tpa 00 with
  // settings 40, 30, 15, 40 that is DELAY 3 to 42, HOLD 43 to 72, CLAMP 73
  // to 87 and BLANK 88 to 127. DELAY is longer than the guard here, so a
  // chained DELAY that opened trig would show.
  task automatic request_case(input string label, input int offset, input bit latched);
    string name;
    int mark, delay_run, hold_run, clamp_run, wait_run, next_index;
    int delay_run2, hold_run2, clamp_run2, wait_run2, next_index2;
    bit ok;
    name = $sformatf("sequencer_request_state_check/%s", label);
    next_cycle(3);
    channel.trig_force = 1'b1;
    next_cycle(2);
    mark = segments;
    pulse_request();
    next_cycle(offset - 2);
    pulse_request();
    wait_idle(800, ok);
    channel.trig_force = 1'b0;
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    if (latched) begin
      read_sequence(next_index, delay_run2, hold_run2, clamp_run2, wait_run2, next_index2);
      check(name, ok && wait_run == 40 + 40 && phase_at(next_index) == HOLD && hold_run2 == 30 &&
            phase_at(next_index2) == IDLE,
            $sformatf("WAIT after CLAMP %0d cycles then %s, %0d resets, expected 80 (BLANK and chained DELAY) then HOLD, 2 resets",
                      wait_run, phase_name(phase_at(next_index)), holds_between(mark, segments - 1)));
      check({name, "_trig_gated"}, next_index > 0 && seg_open[next_index - 1] == 0,
            $sformatf("trig open %0d cycles in BLANK and the chained DELAY, expected 0",
                      (next_index > 0) ? seg_open[next_index - 1] : -1));
    end else
      check(name, ok && delay_run == 40 && seg_open[mark] == 10 && wait_run == 40 && phase_at(next_index) == IDLE,
            $sformatf("DELAY %0d with trig open %0d, BLANK %0d then %s, %0d resets, expected 40 with 10, 40, IDLE and 1 reset",
                      delay_run, seg_open[mark], wait_run, phase_name(phase_at(next_index)), holds_between(mark, segments - 1)));
  endtask

  task automatic request_test;
    int unknowns_before, mark, stimulus, delay_run, hold_run, clamp_run, wait_run, next_index;
    bit ok;
    unknowns_before = unknowns;
    power_up(2'b00);
    settings(40, 30, 15, 40);

    next_cycle(3);
    mark = segments;
    stimulus = cycle;
    pulse_request();
    wait_idle(600, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check("sequencer_request_state_check/idle_starts",
          ok && mark < segments && seg_start[mark] - stimulus == 3 && hold_run == 30 && phase_at(next_index) == IDLE,
          $sformatf("busy at rising edge %0d after the request, %0d resets, expected 3 and 1",
                    (mark < segments) ? seg_start[mark] - stimulus : -1, holds_between(mark, segments - 1)));

    request_case("delay_merges", 20, 1'b0);
    request_case("last_delay_cycle_merges", 40, 1'b0);
    request_case("first_hold_cycle_latched", 41, 1'b1);
    request_case("hold_latched", 55, 1'b1);
    request_case("clamp_latched", 78, 1'b1);
    request_case("blank_latched", 100, 1'b1);
    request_case("last_blank_cycle_latched", 125, 1'b1);
    check_unknowns("sequencer_request_state_check", unknowns_before);
  endtask

  // FULL-SCALE TRIP WITH TRIG FORCED OPEN
  // Settings of 50, 30, 15 and 40 cycles at 2 us, the reset switch stuck open if asked.
  task automatic open_trip(input bit stuck, output int unknowns_before, output int mark);
    unknowns_before = unknowns;
    power_up(2'b00);
    settings(50, 30, 15, 40);
    channel.trig_force = 1'b1;
    channel.switch_stuck_open = stuck;
    next_cycle(2);
    mark = segments;
    trip_event(22200.0);
  endtask

  // TRIP THAT FALLS IN HOLD AND RETURNS IN BLANK
  task automatic trip_return_test;
    int unknowns_before, mark, delay_run, hold_run, clamp_run, wait_run, next_index;
    int delay_run2, hold_run2, clamp_run2, wait_run2, next_index2;
    bit ok;
    open_trip(1'b0, unknowns_before, mark);
    next_cycle(4 + 50 + 30 + 15 + 10);
    channel.charge(84000.0);
    wait_idle(800, ok);
    channel.trig_force = 1'b0;
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    read_sequence(next_index, delay_run2, hold_run2, clamp_run2, wait_run2, next_index2);
    check("trip_returns_in_blank/new_sequence",
          delay_run == 50 && hold_run == 30 && clamp_run == 15 && wait_run == 40 + 50 && phase_at(next_index) == HOLD,
          $sformatf("DELAY %0d HOLD %0d CLAMP %0d, then WAIT %0d and %s, expected 50 30 15, 90 and HOLD",
                    delay_run, hold_run, clamp_run, wait_run, phase_name(phase_at(next_index))));
    check("trip_returns_in_blank/trig_opens_in_new_delay", next_index > 0 && seg_open[next_index - 1] == 20,
          $sformatf("trig open %0d cycles in BLANK and the new DELAY, expected 20",
                    (next_index > 0) ? seg_open[next_index - 1] : -1));
    check("trip_returns_in_blank/no_fault", faults_between(mark, segments - 1) == 0,
          $sformatf("fault high %0d cycles, expected 0", faults_between(mark, segments - 1)));
    check("trip_returns_in_blank/idle_after", ok && hold_run2 == 30 && phase_at(next_index2) == IDLE,
          $sformatf("second HOLD %0d cycles then %s, expected 30 then IDLE", hold_run2, phase_name(phase_at(next_index2))));
    check_unknowns("trip_returns_in_blank", unknowns_before);
  endtask

  // TRIP THAT NEVER FALLS
  // The reset switch is held open through the first sequence, so the trip
  // stays high: fault and a retry. The switch works again in the retry.
  task automatic stuck_trip_test;
    int unknowns_before, mark, delay_run, hold_run, clamp_run, wait_run, next_index;
    int delay_run2, hold_run2, clamp_run2, wait_run2, next_index2;
    bit ok;
    open_trip(1'b1, unknowns_before, mark);
    next_cycle(4 + 50 + 30 + 15 + 40 + 10);
    channel.switch_stuck_open = 1'b0;
    wait_idle(800, ok);
    channel.trig_force = 1'b0;
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    read_sequence(next_index, delay_run2, hold_run2, clamp_run2, wait_run2, next_index2);
    check("trip_never_falls/retried",
          delay_run == 50 && hold_run == 30 && clamp_run == 15 && wait_run == 40 + 50 && phase_at(next_index) == HOLD,
          $sformatf("WAIT after the first CLAMP %0d cycles then %s, expected 90 (BLANK and retry DELAY) then HOLD",
                    wait_run, phase_name(phase_at(next_index))));
    check("trip_never_falls/fault_from_blank_end",
          faults_between(mark, next_index - 2) == 0 && next_index > 0 && seg_fault[next_index - 1] == 50,
          $sformatf("fault high %0d cycles before BLANK ends and %0d cycles in the retry DELAY, expected 0 and 50",
                    faults_between(mark, next_index - 2), (next_index > 0) ? seg_fault[next_index - 1] : -1));
    check("trip_never_falls/retry_opens_trig", next_index > 0 && seg_open[next_index - 1] == 20,
          $sformatf("trig open %0d cycles in the retry DELAY, expected 20", (next_index > 0) ? seg_open[next_index - 1] : -1));
    check("trip_never_falls/fault_clears_with_trip",
          ok && faults_between(next_index, next_index2 - 1) == 30 + 15 + 40 && phase_at(next_index2) == IDLE &&
          seg_fault[next_index2] == 0,
          $sformatf("fault high %0d cycles through the retry's HOLD, CLAMP and BLANK, then %0d in IDLE, expected 85 then 0",
                    faults_between(next_index, next_index2 - 1), (next_index2 > 0) ? seg_fault[next_index2] : -1));
    check_unknowns("trip_never_falls", unknowns_before);
  endtask

  // LEAKAGE OVERLOAD
  // At 1 nA PA_OUT climbs the window in 10 us, so every interval between
  // trip starts is about 160 cycles, under the limit at every setting.
  task automatic overload_case(input string label, input logic [1:0] pins, input int limit);
    string name;
    int first_busy, first_rise, first_fall, start_cycle;
    bit ok;
    name = $sformatf("overload/%s", label);
    power_up(pins);
    settings(20, 30, 15, 40);
    first_busy = busy_rises;
    first_rise = fault_rises;
    first_fall = fault_falls;
    channel.leakage = 1e-9;
    ok = 1'b0;
    for (int waited = 0; waited < 2000 && !ok; waited++) begin
      next_cycle(1);
      ok = fault_rises > first_rise;
    end
    channel.leakage = 10e-12;
    start_cycle = (busy_rises - first_busy >= 5) ? busy_rise[first_busy + 4] : -1;
    check({name, "/fault_at_fifth_trip"},
          ok && busy_rises - first_busy == 5 && fault_rise[first_rise] == start_cycle,
          $sformatf("fault rises at trip start %0d, %0d cycles after it, expected the fifth and 0",
                    busy_rises - first_busy, ok ? fault_rise[first_rise] - start_cycle : -1));

    ok = 1'b0;
    for (int waited = 0; waited < limit + 200 && !ok; waited++) begin
      next_cycle(1);
      ok = fault_falls > first_fall;
    end
    check({name, "/fault_clears_after_limit"},
          ok && fault_fall[first_fall] - start_cycle == limit && busy_rises - first_busy == 5,
          $sformatf("fault falls %0d cycles after the last trip start, expected %0d",
                    ok ? fault_fall[first_fall] - start_cycle : -1, limit));
  endtask

  task automatic overload_quiet_case;
    int first_busy, first_rise;
    power_up(2'b00);
    settings(20, 30, 15, 40);
    first_busy = busy_rises;
    first_rise = fault_rises;
    channel.leakage = 100e-12;
    for (int waited = 0; waited < 6000 && busy_rises - first_busy < 5; waited++) next_cycle(1);
    next_cycle(20);
    channel.leakage = 10e-12;
    check("overload/quiet_at_100pA_tp00", busy_rises - first_busy == 5 && fault_rises == first_rise,
          $sformatf("%0d trip starts, fault rose %0d times, expected 5 and 0",
                    busy_rises - first_busy, fault_rises - first_rise));
  endtask

  task automatic overload_test;
    int unknowns_before;
    unknowns_before = unknowns;
    overload_case("tp00", 2'b00, 700);
    overload_case("tp11", 2'b11, 2800);
    overload_quiet_case();
    check_unknowns("overload", unknowns_before);
  endtask

  // PEAKING TIME CHANGE
  task automatic tp_change_test;
    int unknowns_before, mark, stimulus, delay_run, hold_run, clamp_run, wait_run, next_index, hold_index;
    int delay_run2, hold_run2, clamp_run2, wait_run2, next_index2;
    bit ok;
    unknowns_before = unknowns;
    power_up(2'b00);
    settings(50, 30, 15, 40);

    // 00 to 11 from IDLE adds units
    channel.trig_force = 1'b1;
    next_cycle(3);
    mark = segments;
    stimulus = cycle;
    tp = 2'b11;
    wait_idle(600, ok);
    channel.trig_force = 1'b0;
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check("tp_change/starts_sequence", ok && mark < segments && seg_start[mark] - stimulus == 3 && delay_run == 50,
          $sformatf("DELAY from rising edge %0d after the change, %0d cycles, expected 3 and 50",
                    (mark < segments) ? seg_start[mark] - stimulus : -1, delay_run));
    check("tp_change/delay_uses_applied_guard", seg_open[mark] == 20,
          $sformatf("trig open %0d DELAY cycles, expected 20 (guard of 00, 30 cycles)", seg_open[mark]));
    check("tp_change/applied_at_clamp_start",
          seg_tpa_last[mark + 1] == 2'b00 && seg_tpa_first[mark + 2] == 2'b11 && phase_at(mark + 2) == CLAMP,
          $sformatf("tpa %0d in the last HOLD cycle and %0d in the first CLAMP cycle, expected 0 and 3",
                    seg_tpa_last[mark + 1], seg_tpa_first[mark + 2]));
    check("tp_change/clamp_doubled_when_adding", clamp_run == 30 && phase_at(next_index) == IDLE,
          $sformatf("CLAMP %0d cycles, expected 30", clamp_run));

    // 11 to 01 removes units
    next_cycle(3);
    mark = segments;
    tp = 2'b01;
    wait_idle(600, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check("tp_change/clamp_single_when_removing", ok && clamp_run == 15 && tpa === 2'b01 && phase_at(next_index) == IDLE,
          $sformatf("CLAMP %0d cycles, tpa %0d, expected 15 and 1", clamp_run, tpa));

    // change in BLANK waits for a chained sequence
    next_cycle(3);
    mark = segments;
    pulse_request();
    next_cycle(3 + 50 + 30 + 15 + 10 - 2);
    tp = 2'b10;
    channel.trig_force = 1'b1;
    wait_idle(800, ok);
    channel.trig_force = 1'b0;
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    read_sequence(next_index, delay_run2, hold_run2, clamp_run2, wait_run2, next_index2);
    check("tp_change/blank_change_chains",
          clamp_run == 15 && seg_tpa_first[mark + 2] == 2'b01 && wait_run == 40 + 50 && phase_at(next_index) == HOLD &&
          seg_open[next_index - 1] == 0,
          $sformatf("first CLAMP %0d with tpa %0d, WAIT %0d with trig open %0d cycles, then %s, expected 15, 1, 90, 0, HOLD",
                    clamp_run, seg_tpa_first[mark + 2], wait_run, (next_index > 0) ? seg_open[next_index - 1] : -1,
                    phase_name(phase_at(next_index))));
    check("tp_change/blank_change_applied_next_clamp",
          ok && clamp_run2 == 30 && next_index > 0 && seg_tpa_last[next_index] == 2'b01 && seg_tpa_first[next_index + 1] == 2'b10 &&
          phase_at(next_index2) == IDLE,
          $sformatf("second CLAMP %0d cycles, tpa %0d then %0d, expected 30, 1 then 2",
                    clamp_run2, seg_tpa_last[next_index], seg_tpa_first[next_index + 1]));

    // change in DELAY and in HOLD is applied by the running sequence
    next_cycle(3);
    mark = segments;
    pulse_request();
    next_cycle(20);
    tp = 2'b00;
    wait_idle(600, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check("tp_change/delay_change_applied_by_running_sequence",
          ok && clamp_run == 15 && seg_tpa_first[mark + 2] == 2'b00 && phase_at(next_index) == IDLE,
          $sformatf("CLAMP %0d cycles with tpa %0d then %s, expected 15, 0, IDLE",
                    clamp_run, seg_tpa_first[mark + 2], phase_name(phase_at(next_index))));

    next_cycle(3);
    mark = segments;
    pulse_request();
    next_cycle(1 + 50 + 20);
    tp = 2'b01;
    wait_idle(600, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check("tp_change/hold_change_applied_by_running_sequence",
          ok && clamp_run == 30 && seg_tpa_first[mark + 2] == 2'b01 && phase_at(next_index) == IDLE,
          $sformatf("CLAMP %0d cycles with tpa %0d then %s, expected 30, 1, IDLE",
                    clamp_run, seg_tpa_first[mark + 2], phase_name(phase_at(next_index))));

    // with clamp 0 the setting moves as the switch and clamp open together
    settings(50, 30, 0, 40);
    next_cycle(3);
    mark = segments;
    tp = 2'b10;
    wait_idle(600, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    hold_index = mark + 1;
    check("tp_change/clamp0_applied_at_hold_end",
          ok && hold_run == 30 && clamp_run == 0 && seg_tpa_last[hold_index] == 2'b01 &&
          seg_tpa_first[hold_index + 1] == 2'b10 && wait_run == 40,
          $sformatf("HOLD %0d, CLAMP %0d, tpa %0d then %0d, BLANK %0d, expected 30, 0, 1 then 2, 40",
                    hold_run, clamp_run, seg_tpa_last[hold_index], seg_tpa_first[hold_index + 1], wait_run));
    check_unknowns("tp_change", unknowns_before);
  endtask

  // RST_N IN EACH STATE
  // rst_n falls 27 ns after a falling edge and the outputs are read 5 ns
  // later, with no rising edge in between.
  task automatic rst_n_case(input string label, input int offset, input int phase, input bit stuck);
    string name;
    int mark, release_cycle, delay_run, hold_run, clamp_run, wait_run, next_index, phase_before;
    bit ok, reset_ok, fault_before;
    name = $sformatf("rst_n/in_%s", label);
    power_up(2'b00);
    settings(20, 30, 15, 40);
    channel.trig_force = 1'b1;
    next_cycle(3);
    if (stuck) begin
      channel.switch_stuck_open = 1'b1;
      trip_event(22200.0);
    end else if (offset > 0)
      pulse_request();
    if (offset > 2) next_cycle(offset - 2);
    #20;
    phase_before = seg_phase[segments - 1];
    fault_before = fault === 1'b1;
    rst_n = 1'b0;
    #5;
    reset_ok = rst_lv === 1'b1 && clamp_lv === 1'b1 && busy === 1'b1 && tpa === 2'b11 &&
               trig === 1'b0 && fault === 1'b0;
    check(name, reset_ok && phase_before == phase && fault_before == stuck,
          $sformatf("from %s with fault %b, rst_lv %b clamp_lv %b busy %b tpa %b trig %b fault %b, expected %s with fault %b, 1 1 1 11 0 0",
                    phase_name(phase_before), fault_before, rst_lv, clamp_lv, busy, tpa, trig, fault,
                    phase_name(phase), stuck));

    channel.switch_stuck_open = 1'b0;
    channel.trig_force = 1'b0;
    next_cycle(3);
    mark = segments;
    release_cycle = cycle;
    rst_n = 1'b1;
    wait_idle(400, ok);
    read_sequence(mark, delay_run, hold_run, clamp_run, wait_run, next_index);
    check({name, "_release"},
          ok && hold_run >= 0 && seg_start[mark] + hold_run - release_cycle == 2 + 30 &&
          seg_tpa_first[mark + 1] == 2'b00 && clamp_run == 15 && phase_at(next_index) == IDLE,
          $sformatf("rst_lv falls %0d cycles after release, tpa %0d at CLAMP, CLAMP %0d, expected 32, 0, 15",
                    seg_start[mark] + hold_run - release_cycle, seg_tpa_first[mark + 1], clamp_run));
  endtask

  task automatic rst_n_test;
    int unknowns_before;
    unknowns_before = unknowns;
    rst_n_case("idle", 0, IDLE, 1'b0);
    rst_n_case("delay", 13, WAIT, 1'b0);
    rst_n_case("hold", 38, HOLD, 1'b0);
    rst_n_case("clamp", 60, CLAMP, 1'b0);
    rst_n_case("blank", 90, WAIT, 1'b0);
    rst_n_case("fault", 4 + 20 + 30 + 15 + 40 + 10, WAIT, 1'b1);
    check_unknowns("rst_n", unknowns_before);
  endtask

  // RUN
  initial begin
    $display("START sequencer_tb");
    reset_test();
    trip_at_release_test();
    length_test();
    window_test();
    request_test();
    trip_return_test();
    stuck_trip_test();
    overload_test();
    tp_change_test();
    rst_n_test();
    check("tp_change/tpa_moves_only_at_clamp_start", tpa_moves > 0 && tpa_bad_moves == 0,
          $sformatf("%0d moves of tpa outside reset, %0d elsewhere than the end of HOLD (last at cycle %0d)",
                    tpa_moves, tpa_bad_moves, tpa_bad_cycle));
    check_unknowns("whole_run", 0);
    $display("END sequencer_tb checks %0d failures %0d cycles %0d", checks, failures, cycle);
    $finish(0);
  end

endmodule
