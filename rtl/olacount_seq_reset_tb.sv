// ---------------------------------------------------------------------------
// olacount_seq_reset_tb.sv    sequencer state known from reset, reset-value frame
// ---------------------------------------------------------------------------
// Runs in Icarus only, because Verilator has no X. The bus is driven X
// whenever reg_write is low, as a shared bus may be.
`timescale 1ns/1ps

module olacount_seq_reset_tb;

  localparam real CLOCK_NS = 10.0;
  localparam int  ROWS_MAX = 64;
  localparam int  OUTPUTS  = 2 * ROWS_MAX + 4;

  logic                clock       = 1'b0;
  logic                reset_n     = 1'b0;
  logic                reg_write   = 1'b0;
  logic [2:0]          reg_address = 'x;
  logic [9:0]          reg_data    = 'x;
  logic [ROWS_MAX-1:0] rst;
  logic                gate;
  logic [ROWS_MAX-1:0] sel;
  logic                clamp;
  logic                sample;
  logic                busy;

  olacount_seq sequencer (
    .clock, .reset_n, .reg_write, .reg_address, .reg_data,
    .rst, .gate, .sel, .clamp, .sample, .busy
  );

  always #(CLOCK_NS / 2.0) clock = ~clock;

  // ---- unknown outputs and registers, each cycle -------------------------
  // Icarus takes an unknown condition as false, so a register without a
  // reset can hold a frame in one state with every output known. Each
  // register and the state are watched as well as the outputs.
  localparam int REGISTERS = 13;

  localparam logic [OUTPUTS-1:0] RESET_OUTPUTS = {3'b001, {ROWS_MAX{1'b0}}, 1'b0, {ROWS_MAX{1'b1}}};

  logic [OUTPUTS-1:0]   outputs;
  logic [OUTPUTS-1:0]   unknown           = '0;
  logic [REGISTERS-1:0] unknown_register  = '0;
  bit                   watching          = 1'b0;
  int                   cycles_checked    = 0;
  int                   checks            = 0;
  int                   failures          = 0;
  string                register_name [REGISTERS] = '{
    "state", "timer", "windows_left", "row", "start", "repeat_frames", "reset_last",
    "wait_last", "window_count", "open_last", "period_last", "select_last", "rows_last"};

  assign outputs = {busy, sample, clamp, sel, gate, rst};

  function automatic bit register_unknown(input int i);
    case (i)
      0:  return $isunknown(sequencer.state);
      1:  return $isunknown(sequencer.timer);
      2:  return $isunknown(sequencer.windows_left);
      3:  return $isunknown(sequencer.row);
      4:  return $isunknown(sequencer.start);
      5:  return $isunknown(sequencer.repeat_frames);
      6:  return $isunknown(sequencer.reset_last);
      7:  return $isunknown(sequencer.wait_last);
      8:  return $isunknown(sequencer.window_count);
      9:  return $isunknown(sequencer.open_last);
      10: return $isunknown(sequencer.period_last);
      11: return $isunknown(sequencer.select_last);
      default: return $isunknown(sequencer.rows_last);
    endcase
  endfunction

  // output bit i by name
  function automatic string output_name(input int i);
    if (i < ROWS_MAX)         return $sformatf("rst[%0d]", i);
    if (i == ROWS_MAX)        return "gate";
    if (i < 2 * ROWS_MAX + 1) return $sformatf("sel[%0d]", i - ROWS_MAX - 1);
    if (i == 2 * ROWS_MAX + 1) return "clamp";
    if (i == 2 * ROWS_MAX + 2) return "sample";
    return "busy";
  endfunction

  always @(negedge clock) if (watching) begin
    cycles_checked++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("FAIL at %0.1f ns: output %s is %b", $realtime, output_name(i), outputs[i]);
      end
    for (int i = 0; i < REGISTERS; i++)
      if (register_unknown(i) && !unknown_register[i]) begin
        unknown_register[i] = 1'b1;
        $display("FAIL at %0.1f ns: register %s is unknown", $realtime, register_name[i]);
      end
  end

  // ---- reset values -------------------------------------------------------
  // Every RST and CLAMP high, every other output low.
  task automatic check_reset_values(input string when);
    checks++;
    if (outputs !== RESET_OUTPUTS) begin
      failures++;
      $display("FAIL at %0.1f ns: outputs %h %s, expected %h", $realtime, outputs, when, RESET_OUTPUTS);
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
  // PERIOD 10, SELECT 60 cycles, 64 rows. Every edge is timed from the one
  // before; a row reads in SELECT plus 80 cycles.
  localparam real WAIT_NS     = 1000.0;
  localparam real GATE_NS     = 10.0;
  localparam real PERIOD_NS   = 100.0;
  localparam real SELECT_NS   = 600.0;
  localparam real RESET_NS    = 1000.0;
  localparam real HOLD_NS     = 50.0;
  localparam real CLEAR_NS    = 200.0;
  localparam real SETTLE_NS   = 500.0;
  localparam real GAP_NS      = 50.0;
  localparam int  FRAME_CYCLES = 100 + 100 + 10 + ROWS_MAX * 140;
  localparam int  FRAME_LIMIT = FRAME_CYCLES + 400;

  real start_ns, rst_fall_ns, gate_rise_ns, gate_fall_ns, busy_rise_ns, busy_fall_ns;
  real sel_rise_ns      [ROWS_MAX];
  real sel_fall_ns      [ROWS_MAX];
  real read_rise_ns     [ROWS_MAX];
  real read_fall_ns     [ROWS_MAX];
  real clamp_fall_ns    [ROWS_MAX];
  real clamp_rise_ns    [ROWS_MAX];
  real sample_rise_ns   [ROWS_MAX];
  real sample_fall_ns   [ROWS_MAX];
  int  row_order        [ROWS_MAX];
  int  gate_pulses, sel_pulses, read_pulses, clamp_pulses, clamp_rises, sample_pulses, sample_falls;
  bit  timing           = 1'b0;

  logic [ROWS_MAX-1:0] sel_before = '0;
  logic [ROWS_MAX-1:0] rst_before = '1;

  always @(posedge gate) if (timing) begin
    gate_pulses++;
    gate_rise_ns = $realtime;
  end
  always @(negedge gate) if (timing) gate_fall_ns = $realtime;
  always @(posedge busy) if (timing) busy_rise_ns = $realtime;
  always @(negedge busy) if (timing) busy_fall_ns = $realtime;

  // RST from all high to all low is the whole reset; one line is a read
  always @(rst) if (timing) begin
    if (rst_before === '1 && rst === '0) rst_fall_ns = $realtime;
    if (rst_before === '0 && $countones(rst) == 1 && read_pulses < ROWS_MAX) begin
      read_rise_ns[read_pulses] = $realtime;
      read_pulses++;
    end
    if ($countones(rst_before) == 1 && rst === '0 && read_pulses > 0)
      read_fall_ns[read_pulses - 1] = $realtime;
    rst_before = rst;
  end

  always @(sel) if (timing) begin
    for (int i = 0; i < ROWS_MAX; i++) begin
      if (sel[i] === 1'b1 && sel_before[i] !== 1'b1 && sel_pulses < ROWS_MAX) begin
        row_order[sel_pulses]   = i;
        sel_rise_ns[sel_pulses] = $realtime;
        sel_pulses++;
      end
      if (sel[i] !== 1'b1 && sel_before[i] === 1'b1 && sel_pulses > 0)
        sel_fall_ns[sel_pulses - 1] = $realtime;
    end
    sel_before = sel;
  end

  always @(negedge clamp) if (timing && clamp_pulses < ROWS_MAX) begin
    clamp_fall_ns[clamp_pulses] = $realtime;
    clamp_pulses++;
  end
  always @(posedge clamp) if (timing && clamp_rises < ROWS_MAX) begin
    clamp_rise_ns[clamp_rises] = $realtime;
    clamp_rises++;
  end

  always @(posedge sample) if (timing && sample_pulses < ROWS_MAX) begin
    sample_rise_ns[sample_pulses] = $realtime;
    sample_pulses++;
  end
  always @(negedge sample) if (timing && sample_falls < ROWS_MAX) begin
    sample_fall_ns[sample_falls] = $realtime;
    sample_falls++;
  end

  function automatic bit near(input real a, input real b);
    return (a - b < 0.001) && (b - a < 0.001);
  endfunction

  // the first fault in one row's read, or an empty string
  function automatic string row_fault(input int r);
    if (row_order[r] != r)
      return $sformatf("row %0d read in place %0d", row_order[r], r);
    if (r == 0 && !near(sel_rise_ns[0] - gate_rise_ns, PERIOD_NS))
      return $sformatf("SEL rose %0.1f ns after GATE, expected %0.0f", sel_rise_ns[0] - gate_rise_ns, PERIOD_NS);
    if (r > 0 && !near(sel_rise_ns[r] - sel_fall_ns[r - 1], GAP_NS))
      return $sformatf("SEL rose %0.1f ns after the last fell, expected %0.0f",
                       sel_rise_ns[r] - sel_fall_ns[r - 1], GAP_NS);
    if (!near(clamp_fall_ns[r] - sel_rise_ns[r], SELECT_NS))
      return $sformatf("CLAMP fell %0.1f ns after SEL rose, expected %0.0f",
                       clamp_fall_ns[r] - sel_rise_ns[r], SELECT_NS);
    if (!near(read_rise_ns[r] - clamp_fall_ns[r], HOLD_NS))
      return $sformatf("RST rose %0.1f ns after CLAMP fell, expected %0.0f",
                       read_rise_ns[r] - clamp_fall_ns[r], HOLD_NS);
    if (!near(read_fall_ns[r] - read_rise_ns[r], CLEAR_NS))
      return $sformatf("RST high %0.1f ns, expected %0.0f", read_fall_ns[r] - read_rise_ns[r], CLEAR_NS);
    if (!near(sample_fall_ns[r] - read_fall_ns[r], SETTLE_NS) ||
        !near(sample_fall_ns[r] - sample_rise_ns[r], CLOCK_NS))
      return $sformatf("SAMPLE from %0.1f to %0.1f ns after RST fell, expected its last cycle of %0.0f",
                       sample_rise_ns[r] - read_fall_ns[r], sample_fall_ns[r] - read_fall_ns[r], SETTLE_NS);
    if (!near(sel_fall_ns[r], sample_fall_ns[r]))
      return "SAMPLE not the last cycle of SEL";
    if (!near(clamp_rise_ns[r] - sel_fall_ns[r], GAP_NS))
      return $sformatf("CLAMP rose %0.1f ns after SEL fell, expected %0.0f",
                       clamp_rise_ns[r] - sel_fall_ns[r], GAP_NS);
    return "";
  endfunction

  task automatic frame_at_reset_values();
    int    cycles;
    string fault;
    gate_pulses   = 0;
    sel_pulses    = 0;
    read_pulses   = 0;
    clamp_pulses  = 0;
    clamp_rises   = 0;
    sample_pulses = 0;
    sample_falls  = 0;
    sel_before    = sel;
    rst_before    = rst;
    timing        = 1'b1;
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
    @(negedge clock);
    timing = 1'b0;

    check(!busy, $sformatf("frame at the reset values still running after %0d cycles", cycles));
    check(near(busy_fall_ns - busy_rise_ns, FRAME_CYCLES * CLOCK_NS),
          $sformatf("frame of %0.1f ns, expected %0d cycles", busy_fall_ns - busy_rise_ns, FRAME_CYCLES));
    check(rst_fall_ns > start_ns + RESET_NS - 0.001,
          $sformatf("RST fell %0.1f ns after START, expected at least %0.0f",
                    rst_fall_ns - start_ns, RESET_NS));
    check(gate_pulses == 1, $sformatf("%0d GATE windows, expected 1", gate_pulses));
    if (gate_pulses == 1) begin
      check(gate_rise_ns - rst_fall_ns > WAIT_NS - 0.001,
            $sformatf("GATE rose %0.1f ns after RST fell, at least %0.0f needed",
                      gate_rise_ns - rst_fall_ns, WAIT_NS));
      check(near(gate_rise_ns - rst_fall_ns, WAIT_NS),
            $sformatf("GATE rose %0.1f ns after RST fell, expected %0.0f",
                      gate_rise_ns - rst_fall_ns, WAIT_NS));
      check(near(gate_fall_ns - gate_rise_ns, GATE_NS),
            $sformatf("GATE high %0.1f ns, expected %0.0f", gate_fall_ns - gate_rise_ns, GATE_NS));
    end

    check(sel_pulses == ROWS_MAX && read_pulses == ROWS_MAX && clamp_pulses == ROWS_MAX &&
          clamp_rises == ROWS_MAX && sample_pulses == ROWS_MAX && sample_falls == ROWS_MAX,
          $sformatf("%0d SEL, %0d read RST, %0d CLAMP and %0d SAMPLE pulses, expected %0d each",
                    sel_pulses, read_pulses, clamp_pulses, sample_pulses, ROWS_MAX));
    if (sel_pulses == ROWS_MAX && read_pulses == ROWS_MAX && clamp_pulses == ROWS_MAX &&
        clamp_rises == ROWS_MAX && sample_pulses == ROWS_MAX && sample_falls == ROWS_MAX)
      for (int r = 0; r < ROWS_MAX; r++) begin
        fault = row_fault(r);
        check(fault == "", $sformatf("row %0d: %s", r, fault));
      end
    check(rst === '1 && clamp === 1'b1, "RST or CLAMP low after the frame");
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
    write_register(7, 2);
    write_register(0, 3);
    repeat (800) @(posedge clock);
    write_register(7, 1023);
    write_register(0, 1);
    repeat (400) @(posedge clock);
    check(!busy, "short frames still running after REPEAT was cleared");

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
