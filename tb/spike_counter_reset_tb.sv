// Spike counter reset test

`timescale 1ns / 1ps

module spike_counter_reset_tb;

  logic clk = 1'bx;
  logic rst_n;
  logic spike = 1'bx;
  logic win = 1'bx;
  logic shift = 1'bx;
  logic sdo;

  int unknowns = 0;
  int samples = 0;
  int seed = 7;

  spike_counter dut (.*);

  // Sample the output and count any X or Z
  task automatic sample(input string phase);
    samples++;
    if ($isunknown(sdo)) begin
      unknowns++;
      $display("unknown sdo at %0t ns (%s)", $time, phase);
    end
  endtask

  initial begin
    $display("spike counter reset test");

    // Assert reset from an unknown level with every input unknown
    #5 rst_n = 1'b0;
    #5;
    sample("reset, inputs unknown");

    // Start the clock under reset, inputs still unknown
    clk = 1'b0;
    repeat (8) begin
      #250 clk = ~clk;
      sample("reset, clock running");
    end

    // Give the inputs known values and release reset
    spike = 1'b0;
    win = 1'b0;
    shift = 1'b0;
    #100 rst_n = 1'b1;
    sample("reset released");

    // Run random traffic and check every half period
    repeat (4000) begin
      #250 clk = ~clk;
      if ($urandom(seed) % 5 == 0) spike = ~spike;
      seed++;
      if ($urandom(seed) % 97 == 0) win = ~win;
      seed++;
      if ($urandom(seed) % 13 == 0) shift = ~shift;
      seed++;
      sample("running");
    end

    // Assert reset in the middle of a count
    win = 1'b1;
    repeat (40) begin
      #250 clk = ~clk;
      spike = ~spike;
    end
    #30 rst_n = 1'b0;
    #1 sample("asynchronous reset");
    if (sdo !== 1'b0) begin
      unknowns++;
      $display("sdo is %b under reset, expected 0", sdo);
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
