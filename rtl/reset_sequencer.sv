// Reset sequencer with delay, reset hold and trigger blanking.
module reset_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip_lv,
    input  logic       reset_req,
    input  logic       trig_in,
    input  logic [1:0] tp,
    input  logic [7:0] delay,
    input  logic [7:0] hold,
    input  logic [9:0] blank,
    output logic       rst_lv,
    output logic       trig,
    output logic       busy,
    output logic       fault
);

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    DELAY = 2'd1,
    HOLD  = 2'd2,
    BLANK = 2'd3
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
  logic [1:0] trip_sync;
  logic [2:0] req_sync;   // two flops, then one for the edge
  logic       trip;
  logic       request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trip_sync <= 2'b00;
      req_sync  <= 3'b000;
    end else begin
      trip_sync <= {trip_sync[0], trip_lv};
      req_sync  <= {req_sync[1:0], reset_req};
    end

  assign trip    = trip_sync[1];
  assign request = req_sync[1] & ~req_sync[2];

  // SETTINGS
  logic [7:0] hold_cycles;
  logic [6:0] guard;       // cycles of DELAY with the trigger shut

  assign hold_cycles = (hold == 8'd0) ? 8'd1 : hold;

  always_comb
    case (tp)
      2'b00:   guard = 7'd30;
      2'b01:   guard = 7'd60;
      2'b10:   guard = 7'd90;
      default: guard = 7'd120;
    endcase

  // SEQUENCE STATE
  state_t     state, state_next;
  logic [9:0] count, count_next;
  logic       fell, fell_next;         // trip seen low during HOLD
  logic       pending, pending_next;   // request latched during HOLD or BLANK
  logic       chained, chained_next;   // DELAY started by a latched request
  logic       fault_next;
  logic       open_next;
  logic       rst_lv_q, busy_q, open_q, fault_q;

  logic start, start_chained, finish, fell_now, pending_now;

  always_comb begin
    state_next    = state;
    count_next    = count + 10'd1;
    fell_next     = fell;
    pending_next  = pending;
    chained_next  = chained;
    fault_next    = fault_q;
    start         = 1'b0;
    start_chained = 1'b0;
    finish        = 1'b0;
    fell_now      = fell;
    pending_now   = pending;

    case (state)
      IDLE: begin
        count_next = 10'd0;
        start      = trip | request;
      end

      DELAY:
        if (count == {2'b00, delay} - 10'd1) begin
          state_next = HOLD;
          count_next = 10'd0;
        end

      HOLD: begin
        fell_now     = fell | ~trip;
        pending_now  = pending | request;
        fell_next    = fell_now;
        pending_next = pending_now;
        if (count == {2'b00, hold_cycles} - 10'd1) begin
          if (blank == 10'd0) begin
            finish = 1'b1;
          end else begin
            state_next = BLANK;
            count_next = 10'd0;
          end
        end
      end

      BLANK: begin
        pending_now  = pending | request;
        pending_next = pending_now;
        finish       = (count == blank - 10'd1);
      end
    endcase

    // At the end of BLANK a trip still high starts a new sequence, and
    // counts as a fault if it never fell during HOLD.
    if (finish) begin
      pending_next = 1'b0;
      if (trip) begin
        start         = 1'b1;
        start_chained = pending_now;
        if (!fell_now) fault_next = 1'b1;
      end else begin
        fault_next = 1'b0;
        if (pending_now) begin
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

  // REGISTERS
  // Reset enters HOLD at its first cycle, so release runs a full sequence.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state    <= HOLD;
      count    <= 10'd0;
      fell     <= 1'b0;
      pending  <= 1'b0;
      chained  <= 1'b0;
      rst_lv_q <= 1'b1;
      busy_q   <= 1'b1;
      open_q   <= 1'b0;
      fault_q  <= 1'b0;
    end else begin
      state    <= state_next;
      count    <= count_next;
      fell     <= fell_next;
      pending  <= pending_next;
      chained  <= chained_next;
      rst_lv_q <= (state_next == HOLD);
      busy_q   <= (state_next != IDLE);
      open_q   <= open_next;
      fault_q  <= fault_next;
    end

  // OUTPUTS
  assign rst_lv = rst_lv_q;
  assign busy   = busy_q;
  assign fault  = fault_q;
  assign trig   = trig_in & open_q;

endmodule
