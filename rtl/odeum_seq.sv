// Wake-up sequencer: counts oscillator cycles after enable, gates the clock and flags ready.
module odeum_seq #(
  parameter int N = 11                 // cycles counted after the synchroniser
) (
  input  logic clk_raw,
  input  logic en,
  input  logic bias_ok,
  output logic ready,
  output logic clk_out,
  output logic en_core
);

  localparam int W = $clog2(N + 1);

  logic         en_meta, en_sync;
  logic [W-1:0] count;
  logic         ready_set;
  logic         stop;
  logic         gate;

  // ENABLE SYNCHRONISER
  always_ff @(posedge clk_raw or negedge bias_ok)
    if (!bias_ok) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // CYCLE COUNTER
  always_ff @(posedge clk_raw or negedge bias_ok)
    if (!bias_ok)
      count <= '0;
    else if (!en_sync)
      count <= '0;
    else if (count != W'(N))
      count <= count + 1'b1;

  always_ff @(posedge clk_raw or negedge bias_ok)
    if (!bias_ok)
      ready_set <= 1'b0;
    else
      ready_set <= en_sync && (ready_set || count == W'(N - 1));

  // Stop on a falling edge, so the gate closes while the clock is low.
  always_ff @(negedge clk_raw or negedge bias_ok)
    if (!bias_ok)
      stop <= 1'b0;
    else
      stop <= !en_sync;

  assign ready = ready_set && !stop;

  // CLOCK GATE
  always_latch
    if (!bias_ok)
      gate <= 1'b0;
    else if (!clk_raw)
      gate <= ready;

  assign clk_out = clk_raw && gate;

  // CORE ENABLE
  assign en_core = en || ready || gate;

endmodule
