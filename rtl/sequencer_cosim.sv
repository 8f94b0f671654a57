// Gate-level sequencer seen through d_cosim in ngspice.
`timescale 1ns / 1ps

// The settings take a vector of their own because ivlng carries at most
// 32 bits in one port. Both vectors are ascending, so the bridge nodes
// keep their order (ivlng hands each port over MSB first).
module sequencer_cosim (
    input  wire [0:6]  pins,      // clk rst_n trip_lv reset_req trig_in tp[1] tp[0]
    input  wire [0:25] setting,   // delay[7:0] hold[7:0] blank[9:0], MSB first
    output wire [0:3]  status     // rst_lv trig busy fault
);

  reset_sequencer sequencer (
      .clk      (pins[0]),
      .rst_n    (pins[1]),
      .trip_lv  (pins[2]),
      .reset_req(pins[3]),
      .trig_in  (pins[4]),
      .tp       (pins[5:6]),
      .delay    (setting[0:7]),
      .hold     (setting[8:15]),
      .blank    (setting[16:25]),
      .rst_lv   (status[0]),
      .trig     (status[1]),
      .busy     (status[2]),
      .fault    (status[3])
  );

endmodule
