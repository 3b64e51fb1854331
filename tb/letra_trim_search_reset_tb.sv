`timescale 1ns / 1ps

module letra_trim_search_reset_tb;

  localparam int SLICES = 15;
  localparam int BITS = 5;

  logic clk = 1'b0;
  logic rst_n;
  logic start, shift, capture, load, sdi;
  logic [SLICES:1] q;
  logic trim_mode, busy, done, sdo;
  logic [SLICES:1] trim_sign;
  logic [SLICES:1][BITS-1:0] trim_mag;

  int unknowns = 0;
  string found [$];

  // no parameter override, so that a gate-level netlist can stand in for the RTL
  letra_trim_search dut (.*);

  always #5 clk = ~clk;

  task automatic note(logic value, string name);
    if ($isunknown(value)) begin
      unknowns++;
      found.push_back($sformatf("%t %s = %b", $realtime, name, value));
    end
  endtask

  task automatic check();
    note(trim_mode, "trim_mode");
    note(busy, "busy");
    note(done, "done");
    note(sdo, "sdo");
    for (int k = 1; k <= SLICES; k++) begin
      logic [BITS-1:0] magnitude;
      magnitude = trim_mag[k];
      note(trim_sign[k], $sformatf("trim_sign[%0d]", k));
      for (int b = 0; b < BITS; b++) note(magnitude[b], $sformatf("trim_mag[%0d][%0d]", k, b));
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 8);
    {rst_n, start, shift, capture, load, sdi, q} = 'x;

    // reset asserted between edges, every other input unknown
    #1 rst_n = 1'b0;
    #1 check();
    repeat (4) begin
      @(posedge clk);
      #1 check();
    end

    // released at a falling edge with idle inputs
    @(negedge clk);
    {start, shift, capture, load, sdi, q} = '0;
    #1 rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #1 check();
    end

    foreach (found[i]) $display("unknown at %s", found[i]);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
