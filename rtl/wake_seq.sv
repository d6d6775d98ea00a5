`timescale 1ns / 1ps

// wake_seq releases the amplifier after en rises. en_b follows en at once, both stages (en_s1, en_s2)
// are released at the second clock edge after en and ready rises at the fourth, and sleep entry runs
// in reverse, one edge apart. en and gain_low each pass a synchroniser flop on the free clock, and the
// rest runs on a gated clock that stays open until every output is low, so in sleep only the two
// synchronisers and the clock gate toggle. step takes the synchronised gain_low at the release edge
// and at every awake edge after it, so a change while awake drops ready at once and restarts the
// count from the edge at which step moves.

module wake_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gain_low,
    output logic en_b,
    output logic en_s1,
    output logic en_s2,
    output logic step,
    output logic ready
);

  localparam logic [1:0] ReadyCount = 2'd2;

  logic sync_first;
  logic gain_sync;
  logic bias_hold;
  logic [1:0] count;
  logic settled;
  logic ready_block;
  logic gate_enable, gated_clk;

  // Synchronisers
  // gain_sync runs on the free clock beside sync_first, so the release edge finds the gain_low that
  // was sampled with en. It is the one flop that the gain mode adds to the sleep current.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first <= 1'b0;
      gain_sync  <= 1'b0;
    end else begin
      sync_first <= en;
      gain_sync  <= gain_low;
    end
  end

  // Clock gate
  // The gate stays open while any enable or ready is high, or a sleep entry would freeze them high.
  // step holds through sleep in either mode, so it plays no part here.
  assign gate_enable = sync_first | bias_hold | en_s1 | en_s2 | settled;

  wake_seq_clock_gate clock_gate (
      .clk       (clk),
      .enable    (gate_enable),
      .gated_clk (gated_clk)
  );

  // Release counter and outputs
  // An en low pulse that has reached only the synchroniser restarts the count, so ready never rises
  // sooner than four edges after the last rising en that the synchroniser has seen. An edge at which
  // step moves sets the count to where the release edge leaves it, so a gain change settles for as
  // many edges as a wake. step holds whenever the synchroniser is low, through sleep entry and sleep.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      bias_hold <= 1'b0;
      en_s1     <= 1'b0;
      en_s2     <= 1'b0;
      step      <= 1'b0;
      settled   <= 1'b0;
    end else if (sync_first) begin
      if (step != gain_sync) count <= 2'd1;
      else if (count != ReadyCount) count <= count + 2'd1;
      bias_hold <= 1'b1;
      en_s1     <= 1'b1;
      en_s2     <= 1'b1;
      step      <= gain_sync;
      settled   <= count == ReadyCount && step == gain_sync;
    end else begin
      count     <= '0;
      bias_hold <= en_s1;
      en_s1     <= en_s1 & en_s2;
      en_s2     <= 1'b0;
      settled   <= 1'b0;
    end
  end

  // Ready
  // The counter learns of a falling en one edge late, so settled can still rise after en has gone.
  // ready is therefore gated by en itself and by the synchroniser's latest sample of it: it rises only
  // at an edge that found en high, and drops the moment en falls.
  // A gain change drops ready at the edge where gain_sync takes it, through the compare with step.
  assign ready = settled & sync_first & en & (gain_sync == step) & !ready_block;

  // Ready block
  // Hazard: sync_first and gain_sync run on the free clock and move before the gated flops. At the
  // edge after a one-edge en low pulse sync_first rises as settled falls, and at the edge after a gain
  // change the compare turns true again (step takes the change, or gain_sync goes back) as settled
  // falls. Either race would glitch ready high. ready_block records both on the falling edge in
  // between and holds ready low across that rising edge. It runs on the gated clock, so it costs
  // nothing in sleep, and it is stale only until the falling edge after the release.
  always_ff @(negedge gated_clk or negedge rst_n) begin
    if (!rst_n) ready_block <= 1'b0;
    else ready_block <= !sync_first || gain_sync != step;
  end

  // Bias request
  // en_b is asynchronous on its way up. On the way down bias_hold keeps it high until an edge after
  // en_s1 has fallen. If en falls before the second edge, en_b drops with it and comes back with
  // bias_hold at that edge for the short sleep entry that follows.
  assign en_b = (en & rst_n) | bias_hold;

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
