// Self-checking testbench of the wake-up sequencer, with its reset test.
`timescale 1ns/1ps
module seq_tb;

  localparam int N = 11;
  localparam real PERIOD = 1000.0;     // ns, 1 MHz raw clock

  logic clk_raw = 1'b0;
  logic en = 1'b1;
  logic bias_ok;                      // unknown until the supply is up
  logic clk_en = 1'b0;
  wire  ready, clk_out, en_core;

  int   failures = 0;
  int   seed = 7;

  odeum_seq #(.N(N)) dut (
    .clk_raw(clk_raw), .en(en), .bias_ok(bias_ok),
    .ready(ready), .clk_out(clk_out), .en_core(en_core)
  );

  // RAW CLOCK
  // Runs only while the core is enabled and the bias is up, as the oscillator does.
  always begin
    #(PERIOD / 2);
    if (clk_en && en_core && bias_ok) clk_raw = !clk_raw;
    else clk_raw = 1'b0;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s", $time, what);
  endtask

  // UNKNOWN OUTPUTS
  // Reduction XOR turns any X or Z bit into X; the $isunknown of this Icarus misreads wire concatenations.
  function automatic bit unknown_output();
    return (^{ready, clk_out, en_core}) === 1'bx;
  endfunction

  bit powered = 1'b0;
  always @(ready, clk_out, en_core)
    if (powered && unknown_output()) fail("unknown output");

  // GATED CLOCK CHECKS
  realtime rise_time = 0;
  always @(posedge clk_out) begin
    rise_time = $realtime;
    if (!ready) fail("clk_out rose with ready low");
  end
  always @(negedge clk_out)
    if ($realtime - rise_time < 0.45 * PERIOD) fail("runt pulse on clk_out");
  always @(negedge ready)
    #1 if (clk_out) fail("clk_out high with ready low");
  always @(negedge en_core)
    if (clk_out || ready) fail("en_core fell while the gate was open");

  // READY EDGE COUNT
  int edges;
  always @(posedge clk_raw or negedge bias_ok)
    if (!bias_ok) edges = 0;
    else edges++;
  always @(posedge ready)
    if (edges != N + 2) fail($sformatf("ready on edge %0d, not %0d", edges, N + 2));

  task automatic wake_and_check();
    en = 1'b1;
    #(3 * PERIOD);
    if (!en_core) fail("en_core low after enable");
    bias_ok = 1'b1;
    clk_en = 1'b1;
    repeat (N + 1) @(posedge clk_raw);
    #1 if (ready) fail("ready early");
    @(posedge clk_raw);
    #1 if (!ready) fail("ready late");
  endtask

  // PULSES AFTER EN FALLS
  // The synchroniser lets exactly two more whole pulses start, and the core stays
  // enabled 1.5 to 2.5 periods, wherever EN falls in the cycle.
  realtime en_fall_time = 0;
  int      pulses_after_en = 0;
  always @(posedge clk_out)
    if (!en && $realtime > en_fall_time) pulses_after_en++;

  task automatic drop_at_random_phase();
    int phase_ns;
    bit was_ready;
    realtime core_on;
    phase_ns = $urandom(seed) % int'(PERIOD);
    seed = seed + 13;
    #(phase_ns);
    was_ready = ready;
    en = 1'b0;
    en_fall_time = $realtime;
    pulses_after_en = 0;
    fork
      wait (!en_core);
      #(6 * PERIOD);
    join_any
    disable fork;
    if (en_core) fail("en_core still high six periods after en fell");
    core_on = $realtime - en_fall_time;
    if (was_ready && pulses_after_en != 2)
      fail($sformatf("%0d clk_out pulses after en fell, not 2", pulses_after_en));
    if (was_ready && (core_on <= 1.5 * PERIOD || core_on > 2.5 * PERIOD))
      fail($sformatf("en_core fell %.0f ns after en, outside 1.5 to 2.5 periods", core_on));
    #(PERIOD / 4) bias_ok = 1'b0;
    clk_en = 1'b0;
    if (ready || clk_out) fail("outputs not cleared after power-down");
    #(2 * PERIOD);
  endtask

  initial begin
    // RESET TEST: power-up with EN high and the bias not yet running
    bias_ok = 1'b0;
    powered = 1'b1;
    #1;
    if (unknown_output()) fail("unknown output at power-up");
    if (ready || clk_out) fail("ready or clk_out high before bias_ok");
    if (!en_core) fail("en_core low with en high");

    wake_and_check();
    repeat (20) @(posedge clk_raw);

    // EN FALLS AT RANDOM PHASES
    for (int trial = 0; trial < 20; trial++) begin
      drop_at_random_phase();
      wake_and_check();
      repeat (3 + trial % 5) @(posedge clk_raw);
    end

    // EN FALLS BEFORE READY
    drop_at_random_phase();
    en = 1'b1;
    #(3 * PERIOD);
    bias_ok = 1'b1;
    clk_en = 1'b1;
    repeat (5) @(posedge clk_raw);
    #(PERIOD / 4);
    en = 1'b0;
    #(PERIOD / 10);
    if (en_core) fail("en_core held with the gate closed");
    bias_ok = 1'b0;
    clk_en = 1'b0;
    #(2 * PERIOD);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2_000_000);
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
