`timescale 1ns / 1ps

// wake_seq releases the amplifier after en rises: the bias request en_b at the second clock edge,
// the input stage en_s1 at the third, the cascode en_s2 at the fourth and ready at the seventh.
// en passes a two-flop synchroniser. The counter and output flops run on a gated clock that opens
// from the first synchroniser stage and stays open until every output is low, so in sleep only the
// synchroniser and the clock gate toggle. Sleep entry runs in reverse, with en_b held by its own
// flop until en_s1 has fallen.

module wake_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic en_b,
    output logic en_s1,
    output logic en_s2,
    output logic ready
);

  localparam logic [2:0] ReadyCount = 3'd4;

  logic sync_first, sync_second;
  logic bias_hold;
  logic [2:0] count;
  logic gate_enable, gated_clk;

  // Synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= en;
      sync_second <= sync_first;
    end
  end

  // Clock gate
  // The gate stays open while any output is high, or a sleep entry would freeze them high.
  assign gate_enable = sync_first | en_b | en_s1 | en_s2 | ready;

  wake_seq_clock_gate clock_gate (
      .clk       (clk),
      .enable    (gate_enable),
      .gated_clk (gated_clk)
  );

  // Release counter and outputs
  // ready rises only while the first stage still sees en high. Without that, an en low pulse that
  // has reached only the first stage lets ready rise for two cycles at the start of the new wake.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      bias_hold <= 1'b0;
      en_s1     <= 1'b0;
      en_s2     <= 1'b0;
      ready     <= 1'b0;
    end else if (sync_second) begin
      if (count != ReadyCount) count <= count + 3'd1;
      bias_hold <= 1'b1;
      en_s1     <= 1'b1;
      en_s2     <= count != 3'd0;
      ready     <= count == ReadyCount && (ready || sync_first);
    end else begin
      count     <= '0;
      bias_hold <= sync_first | en_s1;
      en_s1     <= en_s1 & en_s2;
      en_s2     <= 1'b0;
      ready     <= 1'b0;
    end
  end

  // bias_hold rises with sync_second, as both take the first stage's high, and falls only after it.
  // The two inputs of this OR therefore never move in opposite directions at one edge.
  assign en_b = sync_second | bias_hold;

endmodule

// Latch-based clock gate, mapped onto sg13g2_lgcp_1 in synthesis
module wake_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
