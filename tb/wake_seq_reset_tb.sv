`timescale 1ns / 1ps

// Reset test for wake_seq: unknown outputs after power-up in reset, and outputs not asleep while in
// reset, with en low and high and gain_low asking for the low gain

module wake_seq_reset_tb;

  localparam real Period = 25.0;

  // rst_n, en and gain_low start unknown and are driven at time zero, as a supply ramp would leave them
  logic clk = 1'b0;
  logic rst_n;
  logic en_high;
  logic en_low;
  logic gain_low;
  wire [4:0] outputs_low, outputs_high;

  wake_seq dut_low (
      .clk   (clk),
      .rst_n    (rst_n),
      .en       (en_low),
      .gain_low (gain_low),
      .en_b     (outputs_low[4]),
      .en_s1    (outputs_low[3]),
      .en_s2    (outputs_low[2]),
      .step     (outputs_low[1]),
      .ready    (outputs_low[0])
  );

  wake_seq dut_high (
      .clk   (clk),
      .rst_n    (rst_n),
      .en       (en_high),
      .gain_low (gain_low),
      .en_b     (outputs_high[4]),
      .en_s1    (outputs_high[3]),
      .en_s2    (outputs_high[2]),
      .step     (outputs_high[1]),
      .ready    (outputs_high[0])
  );

  always #(Period / 2) clk = ~clk;

  // An output counts once, however many samples find it unknown, or awake while in reset
  logic [9:0] unknown = '0;
  logic [9:0] awake = '0;
  int samples = 0;

  task automatic sample;
    logic [9:0] now;
    now = {outputs_low, outputs_high};
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      if (now[bit_index] === 1'bx || now[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
      if (!rst_n && now[bit_index] !== 1'b0) awake[bit_index] = 1'b1;
    end
    samples++;
  endtask

  initial begin
    rst_n = 1'b0;
    en_low = 1'b0;
    en_high = 1'b1;
    gain_low = 1'b1;

    // In reset
    #1 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end

    // Released away from a clock edge, then long enough for a full wake of dut_high
    @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (12) begin
      @(negedge clk);
      sample();
    end

    $display("samples = %0d", samples);
    $display("x_outputs = %0d", $countones(unknown));
    $display("awake_outputs = %0d", $countones(awake));
    $finish;
  end

endmodule
