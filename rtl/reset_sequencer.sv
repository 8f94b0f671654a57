// Reset sequencer with delay, reset hold, clamp, trigger blanking and leakage watch.
module reset_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip_lv,
    input  logic       reset_req,
    input  logic       trig_in,
    input  logic [1:0] tp,
    input  logic [7:0] delay,
    input  logic [7:0] hold,
    input  logic [7:0] clamp,
    input  logic [9:0] blank,
    output logic       rst_lv,
    output logic       clamp_lv,
    output logic [1:0] tpa,
    output logic       trig,
    output logic       busy,
    output logic       fault
);

  typedef enum logic [2:0] {
    IDLE  = 3'd0,
    DELAY = 3'd1,
    HOLD  = 3'd2,
    CLAMP = 3'd3,
    BLANK = 3'd4
  } state_t;

  // RESET RELEASE
  // Assertion is asynchronous; release waits two clock edges so that no
  // register sees reset removed close to a clock edge.
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // INPUT SYNCHRONISERS
  // The tp synchroniser resets to 11 like tpa, so a HOLD after release too
  // short for the pins to pass it applies 11 again and adds no units.
  logic [1:0] trip_sync;
  logic [2:0] req_sync;   // two flops, then one for the edge
  logic [1:0] tp_meta, tp_sync;
  logic       trip;
  logic       request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trip_sync <= 2'b00;
      req_sync  <= 3'b000;
      tp_meta   <= 2'b11;
      tp_sync   <= 2'b11;
    end else begin
      trip_sync <= {trip_sync[0], trip_lv};
      req_sync  <= {req_sync[1:0], reset_req};
      tp_meta   <= tp;
      tp_sync   <= tp_meta;
    end

  assign trip    = trip_sync[1];
  assign request = req_sync[1] & ~req_sync[2];

  // SEQUENCE STATE
  state_t      state, state_next;
  logic [9:0]  count, count_next;
  logic        fell, fell_next;         // trip seen low during HOLD or CLAMP
  logic        pending, pending_next;   // request latched during HOLD, CLAMP or BLANK
  logic        chained, chained_next;   // DELAY started by a latched request
  logic        extend, extend_next;     // CLAMP doubled for added bank units
  logic [1:0]  tpa_q, tpa_next;         // applied peaking time
  logic        retry, retry_next;       // reset that did not clear the trip
  logic        open_next;
  logic        rst_lv_q, clamp_lv_q, busy_q, open_q, fault_q;

  // LEAKAGE WATCH STATE
  logic [11:0] interval, interval_next; // cycles since the last trip start
  logic        timing, timing_next;     // a trip has started a sequence since reset
  logic [2:0]  short_count, short_next; // short intervals in a row, up to 4

  // SETTINGS
  logic [7:0]  hold_cycles;
  logic [9:0]  clamp_cycles;
  logic [6:0]  guard;       // cycles of DELAY with the trigger shut
  logic [11:0] limit;       // 70 tau of the applied setting

  assign hold_cycles  = (hold == 8'd0) ? 8'd1 : hold;
  assign clamp_cycles = extend ? {1'b0, clamp, 1'b0} : {2'b00, clamp};

  always_comb
    case (tpa_q)
      2'b00:   limit = 12'd700;
      2'b01:   limit = 12'd1400;
      2'b10:   limit = 12'd2100;
      default: limit = 12'd2800;
    endcase

  // APPLIED PEAKING TIME
  // The synchronised pins are applied at the end of HOLD, where CLAMP starts
  // or, with clamp 0, would start.
  logic hold_end, clamp_end, change;

  assign hold_end  = (state == HOLD) && (count == {2'b00, hold_cycles} - 10'd1);
  assign clamp_end = (state == CLAMP) && (count == clamp_cycles - 10'd1);
  assign tpa_next  = hold_end ? tp_sync : tpa_q;
  assign change    = (tp_sync != tpa_next);

  // The guard is taken from tpa_next so that a DELAY starting on the edge
  // that applies a setting already uses it.
  always_comb
    case (tpa_next)
      2'b00:   guard = 7'd30;
      2'b01:   guard = 7'd60;
      2'b10:   guard = 7'd90;
      default: guard = 7'd120;
    endcase

  // SEQUENCE
  logic start, start_chained, finish, fell_now, pending_now;

  always_comb begin
    state_next    = state;
    count_next    = count + 10'd1;
    fell_next     = fell;
    pending_next  = pending;
    chained_next  = chained;
    extend_next   = extend;
    retry_next    = retry;
    start         = 1'b0;
    start_chained = 1'b0;
    finish        = 1'b0;
    fell_now      = fell;
    pending_now   = pending;

    case (state)
      IDLE: begin
        count_next = 10'd0;
        start      = trip | request | change;
      end

      DELAY:
        if (count == {2'b00, delay} - 10'd1) begin
          state_next = HOLD;
          count_next = 10'd0;
        end

      HOLD, CLAMP: begin
        fell_now     = fell | ~trip;
        pending_now  = pending | request;
        fell_next    = fell_now;
        pending_next = pending_now;
      end

      BLANK: begin
        pending_now  = pending | request;
        pending_next = pending_now;
        finish       = (count == blank - 10'd1);
      end

      default: begin
        state_next = IDLE;
        count_next = 10'd0;
      end
    endcase

    // Added bank units arrive uncharged and take about 10 R1*C1 to share
    // their charge with C1, so CLAMP is doubled when the new setting adds any.
    if (hold_end) extend_next = |(tp_sync & ~tpa_q);

    if (hold_end && clamp != 8'd0) begin
      state_next = CLAMP;
      count_next = 10'd0;
    end else if (hold_end || clamp_end) begin
      if (blank == 10'd0) begin
        finish = 1'b1;
      end else begin
        state_next = BLANK;
        count_next = 10'd0;
      end
    end

    // At the end of BLANK a trip still high starts a new sequence, and
    // counts as a fault if it never fell during HOLD or CLAMP. A peaking
    // time not yet applied acts as a latched request.
    if (finish) begin
      pending_next = 1'b0;
      if (trip) begin
        start         = 1'b1;
        start_chained = pending_now | change;
        if (!fell_now) retry_next = 1'b1;
      end else begin
        retry_next = 1'b0;
        if (pending_now | change) begin
          start         = 1'b1;
          start_chained = 1'b1;
        end else begin
          state_next = IDLE;
          count_next = 10'd0;
        end
      end
    end

    if (start) begin
      if (delay == 8'd0) state_next = HOLD;
      else               state_next = DELAY;
      count_next   = 10'd0;
      fell_next    = 1'b0;
      chained_next = start_chained;
    end

    // The trigger stays open in DELAY while more than the guard remains.
    open_next = (state_next == IDLE) ||
                (state_next == DELAY && !chained_next &&
                 (count_next + {3'b000, guard} < {2'b00, delay}));
  end

  // LEAKAGE WATCH
  // Every start with the trip high restarts the interval at 1, so the
  // register holds the cycles since that start. Requests and peaking time
  // changes leave it running.
  always_comb begin
    interval_next = interval;
    timing_next   = timing;
    short_next    = short_count;

    if (start && trip) begin
      if (timing && interval < limit)
        short_next = (short_count == 3'd4) ? 3'd4 : short_count + 3'd1;
      else
        short_next = 3'd0;
      interval_next = 12'd1;
      timing_next   = 1'b1;
    end else if (interval >= limit) begin
      short_next = 3'd0;
    end else if (timing) begin
      interval_next = interval + 12'd1;
    end
  end

  // REGISTERS
  // Reset enters HOLD at its first cycle, so release runs a full sequence.
  // The applied setting resets to 11, so reset only ever removes bank units.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= HOLD;
      count       <= 10'd0;
      fell        <= 1'b0;
      pending     <= 1'b0;
      chained     <= 1'b0;
      extend      <= 1'b0;
      tpa_q       <= 2'b11;
      retry       <= 1'b0;
      interval    <= 12'd0;
      timing      <= 1'b0;
      short_count <= 3'd0;
      rst_lv_q    <= 1'b1;
      clamp_lv_q  <= 1'b1;
      busy_q      <= 1'b1;
      open_q      <= 1'b0;
      fault_q     <= 1'b0;
    end else begin
      state       <= state_next;
      count       <= count_next;
      fell        <= fell_next;
      pending     <= pending_next;
      chained     <= chained_next;
      extend      <= extend_next;
      tpa_q       <= tpa_next;
      retry       <= retry_next;
      interval    <= interval_next;
      timing      <= timing_next;
      short_count <= short_next;
      rst_lv_q    <= (state_next == HOLD);
      clamp_lv_q  <= (state_next == HOLD) || (state_next == CLAMP);
      busy_q      <= (state_next != IDLE);
      open_q      <= open_next;
      fault_q     <= retry_next | (short_next == 3'd4);
    end

  // OUTPUTS
  assign rst_lv   = rst_lv_q;
  assign clamp_lv = clamp_lv_q;
  assign tpa      = tpa_q;
  assign busy     = busy_q;
  assign fault    = fault_q;
  assign trig     = trig_in & open_q;

endmodule
