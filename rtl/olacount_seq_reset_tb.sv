// ---------------------------------------------------------------------------
// olacount_seq_reset_tb.sv    sequencer state known from reset, reset-value frame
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

  // ---- unknown outputs and registers, each cycle -------------------------
  // Icarus takes an unknown condition as false, so a register without a
  // reset can hold a frame in one state with every output known. Each
  // register and the state are watched as well as the outputs.
  localparam int REGISTERS = 11;

  logic [OUTPUTS-1:0]   outputs;
  logic [OUTPUTS-1:0]   unknown           = '0;
  logic [REGISTERS-1:0] unknown_register  = '0;
  bit                   watching          = 1'b0;
  int                   cycles_checked    = 0;
  int                   checks            = 0;
  int                   failures          = 0;
  string                register_name [REGISTERS] = '{
    "state", "timer", "windows_left", "start", "repeat_frames", "reset_last",
    "wait_last", "window_count", "open_last", "period_last", "select_last"};

  assign outputs = {busy, sample, sel, gate, rst};

  function automatic bit register_unknown(input int i);
    case (i)
      0:  return $isunknown(sequencer.state);
      1:  return $isunknown(sequencer.timer);
      2:  return $isunknown(sequencer.windows_left);
      3:  return $isunknown(sequencer.start);
      4:  return $isunknown(sequencer.repeat_frames);
      5:  return $isunknown(sequencer.reset_last);
      6:  return $isunknown(sequencer.wait_last);
      7:  return $isunknown(sequencer.window_count);
      8:  return $isunknown(sequencer.open_last);
      9:  return $isunknown(sequencer.period_last);
      default: return $isunknown(sequencer.select_last);
    endcase
  endfunction

  always @(negedge clock) if (watching) begin
    cycles_checked++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("FAIL at %0.1f ns: output %0d is %b", $realtime, i, outputs[i]);
      end
    for (int i = 0; i < REGISTERS; i++)
      if (register_unknown(i) && !unknown_register[i]) begin
        unknown_register[i] = 1'b1;
        $display("FAIL at %0.1f ns: register %s is unknown", $realtime, register_name[i]);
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

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // ---- frame at the reset values ------------------------------------------
  // The datasheet's reset values: RESET 100, WAIT 100, one window, GATE 1,
  // PERIOD 10, SELECT 40 cycles. Every edge is timed from the one before.
  localparam real WAIT_NS     = 1000.0;
  localparam real GATE_NS     = 10.0;
  localparam real PERIOD_NS   = 100.0;
  localparam real SELECT_NS   = 400.0;
  localparam real RESET_NS    = 1000.0;
  localparam int  FRAME_LIMIT = 400;

  real start_ns, rst_fall_ns, gate_rise_ns, gate_fall_ns, sel_rise_ns, sel_fall_ns;
  real sample_rise_ns, sample_fall_ns;
  int  gate_pulses, sample_pulses;

  always @(posedge gate) begin
    gate_pulses++;
    gate_rise_ns = $realtime;
  end
  always @(negedge gate)   gate_fall_ns   = $realtime;
  always @(negedge rst)    rst_fall_ns    = $realtime;
  always @(posedge sel)    sel_rise_ns    = $realtime;
  always @(negedge sel)    sel_fall_ns    = $realtime;
  always @(negedge sample) sample_fall_ns = $realtime;
  always @(posedge sample) begin
    sample_pulses++;
    sample_rise_ns = $realtime;
  end

  function automatic bit near(input real a, input real b);
    return (a - b < 0.001) && (b - a < 0.001);
  endfunction

  task automatic frame_at_reset_values();
    int cycles;
    gate_pulses   = 0;
    sample_pulses = 0;
    write_register(0, 1);
    start_ns = $realtime - CLOCK_NS / 2.0;

    cycles = 0;
    while (!busy && cycles < 8) begin
      @(posedge clock);
      cycles++;
    end
    while (busy && cycles < FRAME_LIMIT) begin
      @(posedge clock);
      cycles++;
    end
    check(!busy, $sformatf("frame at the reset values still running after %0d cycles", cycles));
    check(rst_fall_ns > start_ns + RESET_NS - 0.001,
          $sformatf("RST fell %0.1f ns after START, expected at least %0.0f",
                    rst_fall_ns - start_ns, RESET_NS));
    check(gate_pulses == 1, $sformatf("%0d GATE windows, expected 1", gate_pulses));
    check(sample_pulses == 1, $sformatf("%0d SAMPLE strobes, expected 1", sample_pulses));
    if (gate_pulses == 1) begin
      check(gate_rise_ns - rst_fall_ns > WAIT_NS - 0.001,
            $sformatf("GATE rose %0.1f ns after RST fell, at least %0.0f needed",
                      gate_rise_ns - rst_fall_ns, WAIT_NS));
      check(near(gate_rise_ns - rst_fall_ns, WAIT_NS),
            $sformatf("GATE rose %0.1f ns after RST fell, expected %0.0f",
                      gate_rise_ns - rst_fall_ns, WAIT_NS));
      check(near(gate_fall_ns - gate_rise_ns, GATE_NS),
            $sformatf("GATE high %0.1f ns, expected %0.0f", gate_fall_ns - gate_rise_ns, GATE_NS));
      check(near(sel_rise_ns - gate_rise_ns, PERIOD_NS),
            $sformatf("SEL rose %0.1f ns after GATE, expected %0.0f",
                      sel_rise_ns - gate_rise_ns, PERIOD_NS));
    end
    if (sample_pulses == 1) begin
      check(near(sel_fall_ns - sel_rise_ns, SELECT_NS),
            $sformatf("SEL high %0.1f ns, expected %0.0f", sel_fall_ns - sel_rise_ns, SELECT_NS));
      check(near(sample_fall_ns, sel_fall_ns) && near(sample_fall_ns - sample_rise_ns, CLOCK_NS),
            "SAMPLE not the last cycle of SEL");
    end
    check(rst, "RST low after the frame");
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
    int unknown_count, unknown_registers;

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
    frame_at_reset_values();
    repeat (50) @(posedge clock);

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
    unknown_registers = 0;
    for (int i = 0; i < REGISTERS; i++) unknown_registers += unknown_register[i];
    $display("reset_test_cycles = %0d", cycles_checked);
    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures + unknown_registers);
    $display("unknown_outputs = %0d", unknown_count);
    $display("unknown_registers = %0d", unknown_registers);
    $finish;
  end

endmodule
