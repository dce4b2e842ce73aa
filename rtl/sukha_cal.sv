`timescale 1ns / 1ns

// Start-up trim of the output-stage quiescent current, and the sequencer of the silent modes.
// While en and the synchronised reset release are both high, the stage is released one step a
// cycle through a thermometer of rel and the four DAC ramp steps. When either falls, unmute falls,
// and three cycles later the thermometer steps back down the same way. The first time the top
// step is reached after a reset, a five-bit successive approximation runs from 10000 at two cycles
// a bit and unmutes with done, and later wakes unmute one cycle after the top step.
module sukha_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       live,
    output logic [4:0] trim,
    output logic       done,
    output logic       rel,
    output logic [3:0] ramp,
    output logic       unmute
);

  localparam logic [4:0] NOMINAL = 5'b01010;
  localparam logic [2:0] SETTLE_LAST = 3'd5;

  logic       mode_rst_n;
  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic       target;
  logic [4:0] level;
  logic       top;
  logic       unmuted;
  logic [1:0] muted;
  logic       drain;

  logic [1:0] search_sync;
  logic       searching;
  logic       last_bit;
  logic [2:0] settle_count;
  logic [4:0] bit_mask;
  logic       second_cycle;
  logic [4:0] code;
  logic       finished;

  // While the stage is live, a reset must not cut it off at once, so rst_n reaches the mode
  // block through its synchroniser and the stage is muted and ramped down by the clock. The
  // block is cleared directly by rst_n only once live reports the stage held.
  assign mode_rst_n = rst_n | live;

  // reset and enable synchronisers
  always_ff @(posedge clk or negedge mode_rst_n) begin
    if (!mode_rst_n) begin
      reset_sync  <= 2'b00;
      enable_sync <= 2'b00;
    end else begin
      reset_sync  <= {reset_sync[0], rst_n};
      enable_sync <= {enable_sync[0], en};
    end
  end

  assign target = reset_sync[1] & enable_sync[1];

  // release thermometer, level[0] is rel and level[4:1] the ramp
  assign top   = level[4];
  assign drain = ~unmuted & muted[1] & muted[0];

  always_ff @(posedge clk or negedge mode_rst_n) begin
    if (!mode_rst_n) level <= 5'b00000;
    else if (target) level <= {level[3:0], 1'b1};
    else if (drain) level <= {1'b0, level[4:1]};
  end

  // unmute, and its history for the ramp down
  // The history is a shift register and not a counter, so that it resolves from an unknown
  // state and a simulation that starts with live high and rst_n low drains by the clock. It
  // resets to its idle value, so that the release of the block leaves it unchanged.
  always_ff @(posedge clk or negedge mode_rst_n) begin
    if (!mode_rst_n) begin
      unmuted <= 1'b0;
      muted   <= 2'b11;
    end else begin
      unmuted <= target & top & (done | last_bit);
      muted   <= {muted[0], ~unmuted};
    end
  end

  // search release synchroniser
  // A short reset that the mode synchroniser misses still clears the search, so the search
  // has its own release synchroniser on rst_n. Its registers then hold their reset values
  // when rst_n rises, whatever the mode block is doing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) search_sync <= 2'b00;
    else search_sync <= {search_sync[0], 1'b1};
  end

  assign searching = search_sync[1] & target & top & ~unmuted & ~finished;
  assign last_bit  = searching & second_cycle & bit_mask[0];

  // settle, then one bit every two cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= NOMINAL;
      finished     <= 1'b0;
      settle_count <= 3'd0;
      bit_mask     <= 5'b00000;
      second_cycle <= 1'b0;
    end else if (!finished) begin
      if (!searching) begin
        // leaving the top step abandons the search
        code         <= NOMINAL;
        settle_count <= 3'd0;
        bit_mask     <= 5'b00000;
        second_cycle <= 1'b0;
      end else if (bit_mask == 5'b00000) begin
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

  // The outputs also follow the reset levels, not only their falling edges. A simulator
  // that starts a reset at 0 gives no edge, and the outputs would stay unknown until the
  // first clock.
  assign trim   = rst_n ? code : NOMINAL;
  assign done   = rst_n & finished;
  assign rel    = level[0] & mode_rst_n;
  assign ramp   = level[4:1] & {4{mode_rst_n}};
  assign unmute = unmuted & mode_rst_n;

endmodule
