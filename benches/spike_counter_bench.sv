// Spike counter with the bench clock and window sequence

// The sequence runs in the co-simulation, so every clock, window and shift edge
// is an event that the bridges turn into an analog breakpoint.

// Tick of 100 ns. Icarus runs ahead of ngspice to each trial time point, and
// d_cosim reports a time reversal when a rejected step lies more than one tick
// behind it, which 10 ns ticks gave at the clock's edges. The Makefile compiles
// the counter at the same tick, since Icarus keeps the finest of all modules.
`timescale 100ns / 100ns

module spike_counter_bench (
    input  logic clk,
    input  logic rst_n,
    input  logic spike,
    input  logic win,
    input  logic shift,
    input  logic clock_start,
    input  logic window_end,
    output logic sdo,
    output logic clk_drive,
    output logic win_drive,
    output logic shift_drive
);

  localparam int HighTicks = 2;
  localparam int LowTicks = 3;
  localparam int LeadCycles = 10;
  localparam int ShiftDelay = 6;
  localparam int Bits = 12;

  spike_counter counter (
      .clk(clk),
      .rst_n(rst_n),
      .spike(spike),
      .win(win),
      .shift(shift),
      .sdo(sdo)
  );

  initial begin
    clk_drive = 1'b0;
    win_drive = 1'b0;
    shift_drive = 1'b0;
  end

  // Run the 2 MHz clock once the deck asks for it, high for 200 ns of each 500 ns
  always @(posedge clock_start)
    forever begin
      #LowTicks clk_drive = 1'b1;
      #HighTicks clk_drive = 1'b0;
    end

  // Open the window on a falling edge, close it on the first falling edge after window_end
  always @(posedge clock_start) begin
    repeat (LeadCycles) @(negedge clk_drive);
    win_drive = 1'b1;
    wait (window_end);
    @(negedge clk_drive);
    win_drive = 1'b0;

    // Shift the count out once the counter allows it
    repeat (ShiftDelay) @(negedge clk_drive);
    shift_drive = 1'b1;
    repeat (Bits) @(negedge clk_drive);
    shift_drive = 1'b0;
  end

endmodule
