`timescale 1ns / 1ns

// Start-up trim of the output-stage quiescent current. Reset holds the nominal code;
// after a synchronised release the code stays nominal for eight cycles, then a
// five-bit successive approximation runs from the MSB with two cycles a bit. A high
// comparator at the end of a bit clears it, and done then holds the code until reset.
module sukha_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       done
);

  localparam logic [4:0] NOMINAL = 5'b01010;
  localparam logic [2:0] SETTLE_LAST = 3'd7;

  logic [1:0] release_sync;
  logic       running;
  logic [2:0] settle_count;
  logic [4:0] bit_mask;
  logic       second_cycle;
  logic [4:0] code;
  logic       finished;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // settle, then one bit every two cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= NOMINAL;
      finished     <= 1'b0;
      settle_count <= 3'd0;
      bit_mask     <= 5'b00000;
      second_cycle <= 1'b0;
    end else if (running && !finished) begin
      if (bit_mask == 5'b00000) begin
        settle_count <= settle_count + 3'd1;
        if (settle_count == SETTLE_LAST) begin
          code     <= 5'b10000;
          bit_mask <= 5'b10000;
        end
      end else if (!second_cycle) begin
        second_cycle <= 1'b1;
      end else begin
        // An unknown cmp takes the else branch, so it keeps the bit rather than
        // turning the code into X.
        if (cmp) code <= (code & ~bit_mask) | (bit_mask >> 1);
        else code <= code | (bit_mask >> 1);
        bit_mask     <= bit_mask >> 1;
        second_cycle <= 1'b0;
        finished     <= bit_mask[0];
      end
    end
  end

  // The outputs also follow the reset level, not only its falling edge. A simulator
  // that starts rst_n at 0 gives no edge, and the code would stay unknown until the
  // first clock.
  assign trim = rst_n ? code : NOMINAL;
  assign done = rst_n & finished;

endmodule
