// ---------------------------------------------------------------------------
// olacount_seq_reset_tb.sv    sequencer outputs known from reset on
// ---------------------------------------------------------------------------
// Runs in Icarus only, because Verilator has no X. The bus is driven X
// whenever reg_write is low, as a shared bus may be.
`timescale 1ns/1ps

module olacount_seq_reset_tb;

  localparam real CLOCK_NS = 10.0;
  localparam int  OUTPUTS  = 5;

  logic       clock       = 1'b0;
  logic       reset_n     = 1'b0;
  logic       reg_write   = 1'b0;
  logic [2:0] reg_address = 'x;
  logic [9:0] reg_data    = 'x;
  logic       rst;
  logic       gate;
  logic       sel;
  logic       sample;
  logic       busy;

  olacount_seq sequencer (
    .clock, .reset_n, .reg_write, .reg_address, .reg_data,
    .rst, .gate, .sel, .sample, .busy
  );

  always #(CLOCK_NS / 2.0) clock = ~clock;

  // ---- unknown outputs, each cycle ----------------------------------------
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown        = '0;
  bit                 watching       = 1'b0;
  int                 cycles_checked = 0;
  int                 checks         = 0;
  int                 failures       = 0;

  assign outputs = {busy, sample, sel, gate, rst};

  always @(negedge clock) if (watching) begin
    cycles_checked++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("FAIL at %0.1f ns: output %0d is %b", $realtime, i, outputs[i]);
      end
  end

  // ---- reset values -------------------------------------------------------
  task automatic check_reset_values(input string when);
    checks++;
    if (outputs !== 5'b00001) begin
      failures++;
      $display("FAIL at %0.1f ns: outputs %b %s, expected 00001", $realtime, outputs, when);
    end
  endtask

  // ---- register port ------------------------------------------------------
  task automatic write_register(input int address, input int value);
    @(negedge clock);
    reg_write   = 1'b1;
    reg_address = address[2:0];
    reg_data    = value[9:0];
    @(negedge clock);
    reg_write   = 1'b0;
    reg_address = 'x;
    reg_data    = 'x;
  endtask

  // ---- sequence -----------------------------------------------------------
  initial begin
    int unknown_count;

    // first edge under reset, then every cycle
    @(posedge clock);
    @(negedge clock);
    watching = 1'b1;
    check_reset_values("after the first edge under reset");
    repeat (3) @(posedge clock);
    @(negedge clock) reset_n = 1'b1;
    repeat (50) @(posedge clock);
    check_reset_values("idle after reset");

    // a frame at the reset values
    write_register(0, 1);
    repeat (1200) @(posedge clock);

    // short frames back to back, with writes during them
    write_register(1, 3);
    write_register(2, 0);
    write_register(3, 2);
    write_register(4, 2);
    write_register(5, 4);
    write_register(6, 0);
    write_register(0, 3);
    repeat (300) @(posedge clock);
    write_register(7, 1023);
    write_register(0, 1);
    repeat (400) @(posedge clock);

    // reset in the middle of a frame
    write_register(0, 3);
    repeat (130) @(posedge clock);
    @(negedge clock) reset_n = 1'b0;
    @(negedge clock);
    check_reset_values("one edge after reset in a frame");
    @(negedge clock) reset_n = 1'b1;
    repeat (20) @(posedge clock);
    check_reset_values("idle after the second reset");

    // idle with the bus unknown
    repeat (500) @(posedge clock);

    unknown_count = 0;
    for (int i = 0; i < OUTPUTS; i++) unknown_count += unknown[i];
    $display("reset_test_cycles = %0d", cycles_checked);
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
