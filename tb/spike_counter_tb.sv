// Spike counter testbench

`timescale 1ns / 1ps

module spike_counter_tb;

  localparam real ClockPeriod = 500.0;
  localparam int Saturation = 4095;

  logic clk = 1'b0;
  logic rst_n;
  logic spike = 1'b0;
  logic win = 1'b0;
  logic shift = 1'b0;
  logic sdo;

  int failures = 0;
  int checks = 0;
  int seed = 20261222;

  int edges = 0;
  int open_edge = 0;
  int close_edge = 0;
  int spike_edges[$];

  spike_counter dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // Reference: a spike counts when the first clock edge after it lies in
  // the span of edges that follow the window's rise up to its fall
  always @(posedge clk) edges++;
  always @(posedge spike) spike_edges.push_back(edges);

  always @(posedge win) begin
    open_edge = edges;
    close_edge = 1 << 30;
    while (spike_edges.size() > 0 && spike_edges[0] < open_edge) void'(spike_edges.pop_front());
  end

  always @(negedge win) close_edge = edges;

  function automatic int expected_count();
    int total = 0;
    foreach (spike_edges[i])
      if (spike_edges[i] >= open_edge && spike_edges[i] < close_edge) total++;
    return total > Saturation ? Saturation : total;
  endfunction

  // Pulse the spike line once
  task automatic fire(input real width);
    spike = 1'b1;
    #(width);
    spike = 1'b0;
  endtask

  // Fire a train at a fixed spacing, the first rising edge after delay
  task automatic train(input int pulses, input real delay, input real spacing, input real width);
    #(delay);
    for (int i = 0; i < pulses; i++) begin
      fire(width);
      if (i < pulses - 1) #(spacing - width);
    end
  endtask

  // Open the window in the clock's high phase, away from the sampling edge
  task automatic open_window();
    @(posedge clk);
    #(ClockPeriod / 4);
    win = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  // Close the window after a guard of four clocks
  task automatic close_window();
    repeat (4) @(posedge clk);
    #(ClockPeriod / 4);
    win = 1'b0;
  endtask

  // Shift the count out after the minimum wait and compare it
  task automatic read_and_check(input int expected, input string name, input int extra_wait = 0);
    logic [11:0] value;
    if (expected < 0) expected = expected_count();
    repeat (5 + extra_wait) @(posedge clk);
    @(negedge clk);
    shift = 1'b1;
    for (int bit_index = 11; bit_index >= 0; bit_index--) begin
      value[bit_index] = sdo;
      @(negedge clk);
    end
    shift = 1'b0;
    checks++;
    if (value !== 12'(expected)) begin
      failures++;
      $display("FAIL %s: read %0d (%b), expected %0d", name, value, value, expected);
    end
  endtask

  // Count one regular train inside a window
  task automatic window_train(input int pulses, input real phase, input real spacing, input real width,
                              input string name, input int extra_wait = 0);
    int expected;
    open_window();
    train(pulses, phase, spacing, width);
    close_window();
    expected = pulses > Saturation ? Saturation : pulses;
    read_and_check(expected, name, extra_wait);
  endtask

  initial begin
    int spacing;
    int pulses;
    $display("spike counter testbench");

    // Assert reset by an edge, since an initialised low level triggers no flop
    rst_n = 1'b1;
    #(0.1 * ClockPeriod);
    rst_n = 1'b0;

    // Release reset between clock edges
    #(1.2 * ClockPeriod);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // Read the count after reset
    read_and_check(0, "after_reset");

    // Empty window
    open_window();
    close_window();
    read_and_check(0, "empty_window");

    // Sweep the spike phase at the closest spacing
    $display("phase sweep at 1.5 us spacing");
    for (int phase = 0; phase < 500; phase += 5) begin
      window_train(17, real'(phase) + 2.5, 1500.0, 700.0, $sformatf("phase_%0d", phase));
    end

    // Sweep trains across both window edges against the reference
    $display("trains across the window edges");
    for (int phase = 0; phase < 1500; phase += 10) begin
      @(posedge clk);
      #(ClockPeriod / 4);
      fork
        train(20, real'(phase) + 2.5, 1500.0, 700.0);
        begin
          #(3000.0);
          win = 1'b1;
          #(20000.0);
          win = 1'b0;
        end
      join
      read_and_check(-1, $sformatf("edges_%0d", phase));
    end

    // Narrow and wide spikes
    $display("spike widths");
    window_train(25, 123.0, 1500.0, 20.0, "narrow_spikes");
    window_train(25, 77.0, 3100.0, 3000.0, "wide_spikes");
    window_train(1, 250.0, 1500.0, 700.0, "single_spike");

    // Shift right after the window and later
    $display("shift timing");
    window_train(300, 40.0, 1500.0, 700.0, "shift_at_once", 0);
    window_train(301, 40.0, 1500.0, 700.0, "shift_late", 7);

    // Random spacing from 1.5 to 6 us
    $display("random spacing");
    for (int trial = 0; trial < 20; trial++) begin
      int expected;
      pulses = 1 + $urandom(seed) % 200;
      seed++;
      expected = pulses;
      open_window();
      for (int i = 0; i < pulses; i++) begin
        spacing = 1500 + $urandom(seed) % 4500;
        seed++;
        fire(600.0);
        #(real'(spacing) - 600.0);
      end
      close_window();
      read_and_check(expected, $sformatf("random_%0d", trial));
    end

    // Back-to-back windows: the second must clear the first
    $display("back-to-back windows");
    open_window();
    train(40, 60.0, 1500.0, 700.0);
    repeat (4) @(posedge clk);
    #(ClockPeriod / 4);
    win = 1'b0;
    repeat (2) @(posedge clk);
    win = 1'b1;
    repeat (4) @(posedge clk);
    train(9, 60.0, 1500.0, 700.0);
    close_window();
    read_and_check(9, "back_to_back");

    // Spikes outside any window never count
    $display("spikes outside the window");
    train(30, 10.0, 1500.0, 700.0);
    repeat (4) @(posedge clk);
    window_train(5, 300.0, 1500.0, 700.0, "outside_then_five");
    train(12, 10.0, 1500.0, 700.0);
    read_and_check(0, "shifted_register_empty");

    // A shift asserted inside the window is ignored
    $display("shift inside the window");
    open_window();
    fork
      train(50, 60.0, 1500.0, 700.0);
      begin
        #(20 * ClockPeriod + 20.0);
        shift = 1'b1;
        #(13 * ClockPeriod);
        shift = 1'b0;
      end
    join
    close_window();
    read_and_check(50, "shift_in_window");

    // Saturation at 4095
    $display("saturation");
    window_train(4095, 60.0, 1500.0, 700.0, "count_4095");
    window_train(4096, 60.0, 1500.0, 700.0, "saturate_4096");
    window_train(4200, 60.0, 1500.0, 700.0, "saturate_4200");

    // A new window after saturation starts from zero
    window_train(3, 60.0, 1500.0, 700.0, "after_saturation");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
