`timescale 1ns / 1ps

// Self-checking testbench for wake_seq against a cycle-count model

module wake_seq_tb;

  localparam real Period = 25.0;
  localparam int Segments = 2500;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic gain_low = 1'b0;
  wire en_b, en_s1, en_s2, step, ready;

  int failures = 0;
  int checks = 0;
  int seed = 20261223;
  int gain_seed = 20261224;

  wake_seq dut (
      .clk   (clk),
      .rst_n (rst_n),
      .en       (en),
      .gain_low (gain_low),
      .en_b     (en_b),
      .en_s1    (en_s1),
      .en_s2    (en_s2),
      .step     (step),
      .ready    (ready)
  );

  always #(Period / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  function automatic int random_range(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic int random_gain_range(input int low, input int high);
    return low + ($unsigned($random(gain_seed)) % (high - low + 1));
  endfunction

  // Reference model
  // The model counts the edges in a row at which its own synchronised enable was high. Both stages
  // are on from the first such edge and settled from the third. Each stage turns off one edge after
  // the stage above it, and the bias request follows en asynchronously on top of its hold. The model's
  // step takes the synchronised gain_low at every edge that found the synchronised enable high, and
  // holds otherwise. Its settling count starts again at 1 at the release edge and at every edge that
  // moves step. ready is the settled count gated by en, by the latest sample of en, and by agreement
  // of step with the latest sample of gain_low.
  logic model_first = 1'b0;
  logic model_gain = 1'b0;
  int   age = 0;
  int   step_age = 0;
  int   edges_since_rise = 0;
  int   edges_since_gain = 0;
  logic model_hold = 1'b0, model_s1 = 1'b0, model_s2 = 1'b0, model_settled = 1'b0;
  logic model_step = 1'b0;
  wire  model_b = (en && rst_n) || model_hold;
  wire  model_ready = model_settled && model_first && en && model_step == model_gain;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {model_first, model_gain} = '0;
      age = 0;
      step_age = 0;
      edges_since_rise = 0;
      edges_since_gain = 0;
      {model_hold, model_s1, model_s2, model_settled, model_step} = '0;
    end else begin
      age = model_first ? age + 1 : 0;
      if (!model_first) step_age = 0;
      else if (age == 1 || model_step != model_gain) step_age = 1;
      else step_age++;
      if (model_first) model_step = model_gain;
      model_hold = (age >= 1) | model_s1;
      model_s1 = (age >= 1) | model_s2;
      model_s2 = age >= 1;
      model_settled = step_age >= 3;
      edges_since_rise = (en && !model_first) ? 1 : edges_since_rise + 1;
      edges_since_gain = (gain_low != model_gain) ? 1 : edges_since_gain + 1;
      model_first = en;
      model_gain = gain_low;
    end
  end

  // Comparison and invariants, half a cycle after every edge
  logic last_ready = 1'b0;

  always @(negedge clk) begin
    if (rst_n) begin
      check(en_b === model_b, $sformatf("en_b %b, model %b", en_b, model_b));
      check(en_s1 === model_s1, $sformatf("en_s1 %b, model %b", en_s1, model_s1));
      check(en_s2 === model_s2, $sformatf("en_s2 %b, model %b", en_s2, model_s2));
      check(step === model_step, $sformatf("step %b, model %b", step, model_step));
      check(ready === model_ready, $sformatf("ready %b, model %b", ready, model_ready));
      check(!en_s1 || en_b, "en_s1 high while en_b low");
      check(!en_s2 || en_s1, "en_s2 high while en_s1 low");
      check(!ready || (en_b && en_s1 && en_s2), "ready high without all three enables");
      check(!ready || en, "ready high while en low");
      check(!ready || step === model_gain, "ready high while step and the gain_low sample disagree");
      if (ready && !last_ready) begin
        check(edges_since_rise >= 4, $sformatf("ready rose %0d edges after en", edges_since_rise));
        check(edges_since_gain >= 4,
              $sformatf("ready rose %0d edges after gain_low changed", edges_since_gain));
      end
      last_ready = ready;
    end
  end

  // Clock gate in sleep
  // With both synchroniser stages and every output low before an edge, the gated clock must stay
  // quiet through that edge.
  int   gated_edges = 0;
  logic asleep = 1'b0;
  always @(posedge dut.gated_clk) gated_edges++;

  always @(negedge clk) begin
    if (rst_n && asleep) check(gated_edges == 0, "gated clock toggled in sleep");
    gated_edges = 0;
    asleep = rst_n && !model_first && !en_b && !en_s1 && !en_s2 && !ready;
  end

  // ready rises only while en is high
  always @(posedge ready) if (rst_n) check(en === 1'b1, "ready rose while en low");

  // Glitches
  // Outputs may change only at a rising clock edge, once, and en_b and ready also with en or rst_n.
  // The clock starts low, so its rising edges fall at half a period past every multiple of the period.
  realtime change_en = -1.0;
  always @(en or rst_n) change_en = $realtime;

  task automatic watch_output(input string name, inout realtime last_change, input bit follows_en);
    realtime now, phase;
    now = $realtime;
    phase = now - Period * $floor(now / Period);
    if (rst_n && phase != Period / 2 && !(follows_en && now == change_en))
      fail($sformatf("%s moved between clock edges", name));
    if (rst_n && now == last_change) fail($sformatf("%s moved twice in one step", name));
    last_change = now;
  endtask

  realtime change_b = -1.0, change_s1 = -1.0, change_s2 = -1.0, change_step = -1.0;
  realtime change_ready = -1.0;
  always @(en_b) watch_output("en_b", change_b, 1'b1);
  always @(en_s1) watch_output("en_s1", change_s1, 1'b0);
  always @(en_s2) watch_output("en_s2", change_s2, 1'b0);
  always @(step) watch_output("step", change_step, 1'b0);
  always @(ready) watch_output("ready", change_ready, 1'b1);

  // Release times at the worst phase
  realtime rise_b, rise_s1, rise_s2, rise_ready, fall_b, fall_s1, fall_s2, fall_ready, move_step;
  always @(step) move_step = $realtime;
  always @(posedge en_b) rise_b = $realtime;
  always @(posedge en_s1) rise_s1 = $realtime;
  always @(posedge en_s2) rise_s2 = $realtime;
  always @(posedge ready) rise_ready = $realtime;
  always @(negedge en_b) fall_b = $realtime;
  always @(negedge en_s1) fall_s1 = $realtime;
  always @(negedge en_s2) fall_s2 = $realtime;
  always @(negedge ready) fall_ready = $realtime;

  task automatic check_delay(input string name, input realtime event_time, input realtime start,
                             input real expected);
    check(event_time - start == expected, $sformatf("%s moved %0.1f ns after its input, expected %0.1f",
                                                    name, event_time - start, expected));
  endtask

  task automatic directed_sequence;
    realtime start;
    @(posedge clk);
    #2 en = 1'b1;
    start = $realtime;
    #200;
    check_delay("en_b", rise_b, start, 0.0);
    check_delay("en_s1", rise_s1, start, 48.0);
    check_delay("en_s2", rise_s2, start, 48.0);
    check_delay("ready", rise_ready, start, 98.0);

    @(posedge clk);
    #2 en = 1'b0;
    start = $realtime;
    #200;
    check_delay("ready", fall_ready, start, 0.0);
    check_delay("en_s2", fall_s2, start, 48.0);
    check_delay("en_s1", fall_s1, start, 73.0);
    check_delay("en_b", fall_b, start, 98.0);

    // Wake into low gain, then a change back while awake
    @(posedge clk);
    #2 gain_low = 1'b1;
    #50 en = 1'b1;
    start = $realtime;
    #200;
    check(step === 1'b1, "wake did not land in low gain");
    check_delay("step", move_step, start, 48.0);
    check_delay("ready", rise_ready, start, 98.0);

    @(posedge clk);
    #2 gain_low = 1'b0;
    start = $realtime;
    #200;
    check_delay("ready", fall_ready, start, 23.0);
    check_delay("step", move_step, start, 48.0);
    check_delay("ready", rise_ready, start, 98.0);

    @(posedge clk);
    #2 en = 1'b0;
    #200;
  endtask

  // Gain changes around a wake and a sleep entry
  // Each case puts en's edge 7 ns after a clock edge and gain_low's edge at every phase of the clock,
  // from three periods before en's period to eight after it. Waking, that covers a change in sleep,
  // in en's own period, at the release edge and while awake. A second toggle one to four periods
  // later makes changes that go back before step has taken them. The same offsets around a falling
  // en cover changes during sleep entry, and the next case's wake checks what step held.
  task automatic gain_around_edge(input bit waking, input int offset, input int phase, input int back);
    fork
      begin
        @(posedge clk);
        repeat (3) @(posedge clk);
        #7 en = waking;
      end
      begin
        @(posedge clk);
        repeat (offset + 3) @(posedge clk);
        #(phase + 0.25) gain_low = ~gain_low;
        if (back > 0) begin
          repeat (back) @(posedge clk);
          #(random_gain_range(1, 24)) gain_low = ~gain_low;
        end
      end
    join
    repeat (10) @(posedge clk);
  endtask

  task automatic gain_changes;
    for (int offset = -3; offset <= 8; offset++) begin
      for (int phase = 0; phase < 25; phase++) begin
        for (int back = 0; back <= 4; back++) begin
          gain_around_edge(1'b1, offset, phase, back);
          gain_around_edge(1'b0, offset, phase, back);
        end
      end
    end
    gain_around_edge(1'b1, -3, 0, 0);
    gain_around_edge(1'b0, -3, 0, 0);
  endtask

  // Short enable pulses
  // Pulses of 20 to 120 ns at every phase of the clock, each followed by a sleep long enough for the
  // whole sleep entry. The edges sit a quarter of a nanosecond off the clock's grid, so the model and
  // the synchroniser sample the same value and no edge meets the falling clock, where the checks run.
  task automatic short_pulses;
    for (int width = 20; width <= 120; width += 2) begin
      for (int phase = 0; phase < 25; phase++) begin
        @(posedge clk);
        #(phase + 0.25) en = 1'b1;
        #(width) en = 1'b0;
        repeat (8) @(posedge clk);
      end
    end
  endtask

  // Random enable
  // Every enable edge is kept at least 1 ns from a clock edge, so the model and the synchroniser
  // sample the same value.
  task automatic hold_enable(input int cycles);
    realtime phase;
    @(posedge clk);
    repeat (cycles) @(posedge clk);
    phase = random_range(1, 24);
    #(phase);
  endtask

  // gain_low toggles on its own random schedule alongside, with the same 1 ns distance from the
  // clock, and from its own seed so that en's sequence is the one it always was.
  bit random_running = 1'b0;

  task automatic random_gain;
    int kind, cycles;
    while (random_running) begin
      kind = random_gain_range(0, 99);
      if (kind < 15) cycles = 0;
      else if (kind < 45) cycles = random_gain_range(1, 8);
      else if (kind < 85) cycles = random_gain_range(9, 40);
      else cycles = random_gain_range(100, 400);
      @(posedge clk);
      repeat (cycles) @(posedge clk);
      #(random_gain_range(1, 24));
      if (random_running) gain_low = ~gain_low;
    end
  endtask

  task automatic random_sequence;
    int kind, cycles;
    random_running = 1'b1;
    fork
      random_gain();
      begin
        for (int segment = 0; segment < Segments; segment++) begin
          kind = random_range(0, 99);
          if (kind < 15) cycles = 0;
          else if (kind < 45) cycles = random_range(1, 8);
          else if (kind < 85) cycles = random_range(9, 40);
          else cycles = random_range(100, 400);
          hold_enable(cycles);
          en = ~en;
        end
        random_running = 1'b0;
      end
    join
    en = 1'b0;
    repeat (10) @(posedge clk);
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    directed_sequence();
    short_pulses();
    gain_changes();
    random_sequence();

    // Reset while awake in low gain
    #5 en = 1'b1;
    gain_low = 1'b1;
    repeat (12) @(posedge clk);
    #5 rst_n = 1'b0;
    #1 check({en_b, en_s1, en_s2, step, ready} === 5'b00000, "outputs not cleared by reset");
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (12) @(posedge clk);
    #5 en = 1'b0;
    repeat (8) @(posedge clk);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
