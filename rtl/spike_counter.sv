// Spike rate counter

// Precision of 10 ns: d_cosim reports a time reversal when ngspice rejects a step
// longer than one tick, and the counter has no delays of its own.
`timescale 10ns / 10ns

module spike_counter (
    input  logic clk,
    input  logic rst_n,
    input  logic spike,
    input  logic win,
    input  logic shift,
    output logic sdo
);

  localparam int Width = 12;
  localparam int Settle = 3;

  logic toggle;
  logic [2:0] toggle_sync;
  logic [1:0] window_sync;
  logic [1:0] low_clocks;
  logic [Width-1:0] count;

  logic spike_seen;
  logic window;
  logic window_opens;
  logic shift_allowed;
  logic saturated;

  // Toggle once per spike, in the spike's own domain
  always_ff @(posedge spike or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else toggle <= ~toggle;

  // Synchronise the toggle and keep one more stage for the edge detect
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) toggle_sync <= '0;
    else toggle_sync <= {toggle_sync[1:0], toggle};

  assign spike_seen = toggle_sync[2] ^ toggle_sync[1];

  // Synchronise the window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) window_sync <= '0;
    else window_sync <= {window_sync[0], win};

  assign window = window_sync[1];

  // Count clocks since the window closed, up to Settle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) low_clocks <= 2'(Settle);
    else if (window) low_clocks <= '0;
    else if (low_clocks != 2'(Settle)) low_clocks <= low_clocks + 2'd1;

  // A window that was low for at least one clock opens a new count
  assign window_opens = window && low_clocks != '0;
  assign shift_allowed = !window && low_clocks == 2'(Settle);
  assign saturated = &count;

  // Clear, count or shift out MSB first
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else if (window_opens) count <= Width'(spike_seen);
    else if (window) begin
      if (spike_seen && !saturated) count <= count + Width'(1);
    end else if (shift && shift_allowed) count <= {count[Width-2:0], 1'b0};

  assign sdo = count[Width-1];

endmodule
