// Reset testbench of the offset search, counting outputs left unknown.

`timescale 1ns / 1ps

module reset_tb;

  logic       clk, rst_n, cal, cmp;
  logic       strobe, done;
  logic [5:0] t;
  int         unknowns = 0;

  parix_sar dut (
      .clk   (clk),
      .rst_n (rst_n),
      .cal   (cal),
      .cmp   (cmp),
      .strobe(strobe),
      .t     (t),
      .done  (done)
  );

  task automatic check(input string when);
    logic [7:0] outputs;
    outputs = {strobe, t, done};
    for (int i = 7; i >= 0; i--) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        $display("unknown %s: bit %0d of {strobe, t, done} is %b", when, i, outputs[i]);
      end
    end
  endtask

  task automatic clock(input int cycles, input string when);
    repeat (cycles) begin
      #250 clk = 1'b1;
      #250 clk = 1'b0;
      check(when);
    end
  endtask

  initial begin
    // UNKNOWN INPUTS
    // The clock also steps through 0, 1 and X while reset is held, since an
    // edge during reset must not reach the search.
    {clk, rst_n, cal, cmp} = 4'bxxxx;
    #100 rst_n = 1'b0;
    #100 check("in reset, inputs unknown");
    #100 clk = 1'b0;
    #100 clk = 1'b1;
    #100 clk = 1'bx;
    #100 check("in reset after clock edges, inputs unknown");
    #100 rst_n = 1'b1;
    #100 check("after reset, inputs unknown and no clock edge");

    // INPUTS HELD AT 0 AND AT 1
    // With cal held at 1 the search starts as reset is released, and with cmp
    // at 1 it keeps every bit.
    for (int level = 0; level <= 1; level++) begin
      {clk, cal, cmp} = {3{level[0]}};
      #100 rst_n = 1'b0;
      #100 check($sformatf("in reset, inputs at %0d", level));
      #100 rst_n = 1'b1;
      #100 check($sformatf("after reset, inputs at %0d and no clock edge", level));
      clk = 1'b0;
      clock(60, $sformatf("clocked after reset, cal and cmp at %0d", level));
    end

    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
