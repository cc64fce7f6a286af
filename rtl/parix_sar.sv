// Successive-approximation offset search of the Parix readout.

`timescale 1ns / 1ps

module parix_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       cmp,    // comparator latch, high while out is above vcmp
    output logic       strobe,
    output logic [5:0] t,
    output logic       done
);

  localparam int unsigned WAIT = 2;  // clocks of settling before each strobe

  // CAL SYNCHRONISER
  // A cal already high when rst_n is released counts as a request, because
  // the history flop leaves reset low.
  logic [2:0] cal_sync;
  logic       start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_sync <= 3'b000;
    else        cal_sync <= {cal_sync[1:0], cal};
  end

  assign start = cal_sync[1] & ~cal_sync[2];

  // SEARCH
  // cmp is not synchronised. It is sampled as strobe falls, and the
  // comparator's latch has then held it for a whole clock. Reset leaves the
  // code at mid-scale, the first code on trial, so that the first decision
  // needs no step of the readout. A step that clips the output settles with
  // a tail of about 0.5 us, far slower than the loop's bandwidth suggests.
  logic       busy;
  logic [5:0] bit_mask;  // one-hot, the bit under test
  logic [2:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      bit_mask <= 6'b000000;
      count    <= 3'd0;
      strobe   <= 1'b0;
      t        <= 6'b100000;
      done     <= 1'b0;
    end else if (start) begin
      busy     <= 1'b1;
      bit_mask <= 6'b100000;
      count    <= 3'd0;
      strobe   <= 1'b0;
      t        <= 6'b100000;
      done     <= 1'b0;
    end else if (busy) begin
      if (strobe) begin
        strobe   <= 1'b0;
        count    <= 3'd0;
        bit_mask <= bit_mask >> 1;
        t        <= (cmp ? t : t & ~bit_mask) | (bit_mask >> 1);
        if (bit_mask[0]) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end else if (count == 3'(WAIT - 1)) begin
        strobe <= 1'b1;
      end else begin
        count <= count + 3'd1;
      end
    end
  end

endmodule
