// Spike counter with the bench clock, window and shift sequence

// The sequence and the counter run together in the co-simulation. Only the reset, the
// spike and the deck's two requests cross from the analog side, and nothing crosses
// back, so the counter never truncates an analog step. The sequence writes the window's
// edges and the bits shifted out on sdo to counter_bench.txt in the run folder.

// Tick of 100 ns. Icarus runs ahead of ngspice to each trial time point, and d_cosim
// reports a time reversal when a rejected step lies more than one tick behind it. The
// Makefile compiles the counter at the same tick, since Icarus keeps the finest of all
// modules.
`timescale 100ns / 100ns

module spike_counter_bench (
    input logic rst_n,
    input logic spike,
    input logic clock_start,
    input logic window_end
);

  localparam int HighTicks = 2;
  localparam int LowTicks = 3;
  localparam int LeadCycles = 10;
  localparam int CloseDelay = 4;
  localparam int ShiftDelay = 6;
  localparam int Bits = 12;
  localparam real Tick = 100.0e-9;

  logic clk;
  logic win;
  logic shift;
  logic sdo;
  integer record;

  spike_counter counter (
      .clk(clk),
      .rst_n(rst_n),
      .spike(spike),
      .win(win),
      .shift(shift),
      .sdo(sdo)
  );

  initial begin
    clk = 1'b0;
    win = 1'b0;
    shift = 1'b0;
  end

  // Run the 2 MHz clock once the deck asks for it, high for 200 ns of each 500 ns
  always @(posedge clock_start)
    forever begin
      #LowTicks clk = 1'b1;
      #HighTicks clk = 1'b0;
    end

  // Open the window on a falling edge after the lead cycles. Close it CloseDelay falling
  // edges after the deck's request, so that a spike just before the request passes the
  // counter's synchronisers while the window is still open.
  always @(posedge clock_start) begin
    record = $fopen("counter_bench.txt", "w");
    repeat (LeadCycles) @(negedge clk);
    win = 1'b1;
    $fdisplay(record, "window_open %.9e", $realtime * Tick);
    wait (window_end);
    repeat (CloseDelay) @(negedge clk);
    win = 1'b0;
    $fdisplay(record, "window_close %.9e", $realtime * Tick);

    // Shift the count out once the counter allows it. Each bit is taken at the falling
    // edge before the rising edge that shifts the next one onto sdo, as a tester would.
    repeat (ShiftDelay) @(negedge clk);
    shift = 1'b1;
    for (int k = Bits - 1; k >= 0; k--) begin
      $fdisplay(record, "bit %0d %b", k, sdo);
      @(negedge clk);
    end
    shift = 1'b0;
    $fdisplay(record, "end %.9e", $realtime * Tick);
    $fclose(record);
  end

endmodule
