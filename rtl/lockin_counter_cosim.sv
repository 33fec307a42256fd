// Lock-in counter with one input and one output vector, for co-simulation in ngspice.
`timescale 1ns / 1ps

module lockin_counter_cosim (
    input  logic [4:0]  pins_in,   // clk rst_n ref up down, clk first
    output logic [17:0] pins_out   // chop valid count[15:0], chop first
);

  logic [15:0] count;
  logic        valid;
  logic        chop;

  lockin_counter counter (
      .clk  (pins_in[4]),
      .rst_n(pins_in[3]),
      .\ref (pins_in[2]),
      .up   (pins_in[1]),
      .down (pins_in[0]),
      .count(count),
      .valid(valid),
      .chop (chop)
  );

  assign pins_out = {chop, valid, count};

endmodule
