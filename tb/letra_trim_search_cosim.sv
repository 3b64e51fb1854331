`timescale 1ns / 1ps

module letra_trim_search_cosim (
    input  logic [21:0] inputs,
    output logic [18:0] status,
    output logic [24:0] magnitude_high,
    output logic [24:0] magnitude_middle,
    output logic [24:0] magnitude_low
);

  logic clk, rst_n, start, shift, capture, load, sdi;
  logic [15:1] q;
  logic trim_mode, busy, done, sdo;
  logic [15:1] trim_sign;
  logic [15:1][4:0] trim_mag;

  // ngspice hands the first bridge of a port its top bit
  assign {clk, rst_n, start, shift, capture, load, sdi, q} = inputs;

  // the Icarus shim of ngspice carries at most 32 bits a port, so the magnitudes leave in three
  assign status = {trim_mode, busy, done, sdo, trim_sign};
  assign {magnitude_high, magnitude_middle, magnitude_low} = trim_mag;

  letra_trim_search search (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .q(q),
      .trim_mode(trim_mode),
      .busy(busy),
      .done(done),
      .trim_sign(trim_sign),
      .trim_mag(trim_mag),
      .shift(shift),
      .capture(capture),
      .load(load),
      .sdi(sdi),
      .sdo(sdo)
  );

endmodule
