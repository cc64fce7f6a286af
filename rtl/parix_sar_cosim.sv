// Single-vector wrapper of the search logic for Verilator cosimulation in ngspice.

`timescale 1ns / 1ps

// The cosimulation shim lists the ports of the top module in its own order, so the
// analog side sees one input vector and one output vector, most significant
// bit first in the d_cosim instance.
module parix_sar_cosim (
    input  logic [3:0] in,   // clk, rst_n, cal, cmp
    output logic [7:0] out   // strobe, t[5:0], done
);

  parix_sar core (
      .clk   (in[3]),
      .rst_n (in[2]),
      .cal   (in[1]),
      .cmp   (in[0]),
      .strobe(out[7]),
      .t     (out[6:1]),
      .done  (out[0])
  );

endmodule
