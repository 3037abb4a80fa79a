// ---------------------------------------------------------------------------
// olacount_seq_tb.sv    sequencer frames and row reads on the pixel model
// ---------------------------------------------------------------------------
// Photon times come from the bench's own xorshift generator rather than
// $urandom, whose sequences differ between Icarus and Verilator, so both run
// the same frames. +column_step_mv=X sets the column step used to round
// counts (default 8.45).
`timescale 1ns/1ps

module olacount_seq_tb;

  // ---- constants ----------------------------------------------------------
  localparam real CLOCK_NS     = 10.0;
  localparam real TOLERANCE_NS = 0.001;
  localparam int  WAIT_LEAST   = 100;
  localparam int  SELECT_LEAST = 60;
  localparam int  ROWS_MAX     = 64;

  // row read phases, cycles
  localparam int  HOLD_CYCLES   = 5;
  localparam int  CLEAR_CYCLES  = 20;
  localparam int  SETTLE_CYCLES = 50;
  localparam int  GAP_CYCLES    = 5;

  // A photon meant to count keeps this far from any earlier photon, above the
  // 40 ns dead time of the slowest corner, and this far inside its window.
  localparam real SPACING_NS   = 60.0;
  localparam real MARGIN_NS    = 2.0;
  localparam real DEAD_NS      = 3.0;

  // Counted photons a frame, kept inside the pixel's 48-count range when the
  // windows are many or long.
  localparam int  PLACED_LIMIT = 40;

  localparam int  FRAME_LIMIT  = 20000;
  localparam real TIME_LIMIT   = 2.0e6;

  // ---- sequencer and pixels -----------------------------------------------
  logic                clock       = 1'b0;
  logic                reset_n     = 1'b0;
  logic                reg_write   = 1'b0;
  logic [2:0]          reg_address = 3'd0;
  logic [9:0]          reg_data    = 10'd0;
  logic                photon      = 1'b0;
  logic [ROWS_MAX-1:0] rst;
  logic                gate;
  logic [ROWS_MAX-1:0] sel;
  logic                clamp;
  logic                sample;
  logic                busy;
  real                 col;
  real                 store;
  real                 last_col;
  real                 last_store;

  olacount_seq sequencer (
    .clock, .reset_n, .reg_write, .reg_address, .reg_data,
    .rst, .gate, .sel, .clamp, .sample, .busy
  );

  // One pixel on row 0 and one on the frame's last row; they see the same
  // photons. The last row is chosen only between frames, while every row is
  // in reset and deselected, so the switch makes no edge.
  int   last_row = 0;
  logic last_rst;
  logic last_sel;

  assign last_rst = rst[last_row];
  assign last_sel = sel[last_row];

  olacount_pixel pixel (.photon, .gate, .rst(rst[0]), .sel(sel[0]), .col, .store);
  olacount_pixel last_pixel (.photon, .gate, .rst(last_rst), .sel(last_sel),
                             .col(last_col), .store(last_store));

  always #(CLOCK_NS / 2.0) clock = ~clock;

  // ---- tally --------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < TOLERANCE_NS) && (b - a < TOLERANCE_NS);
  endfunction

  // Cycle faults are tallied through the frame and checked once at its end.
  int cycle_faults = 0;
  int cycle_shown  = 0;

  task automatic check_cycle(input bit ok, input string what);
    if (!ok) begin
      cycle_faults++;
      if (cycle_shown < 10) begin
        cycle_shown++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
      end
    end
  endtask

  // ---- expected timing ----------------------------------------------------
  // What the registers hold, with the floors and limits that the hardware
  // enforces.
  int  reset_expected;
  int  wait_expected;
  int  windows_expected;
  int  gate_expected;
  int  period_expected;
  int  select_expected;
  int  rows_expected;

  // cycles from the whole reset's fall to the first read, and of one row
  function automatic int read_start();
    return wait_expected + windows_expected * period_expected;
  endfunction

  function automatic int row_cycles();
    return select_expected + HOLD_CYCLES + CLEAR_CYCLES + SETTLE_CYCLES + GAP_CYCLES;
  endfunction

  function automatic int frame_cycles();
    return reset_expected + read_start() + rows_expected * row_cycles();
  endfunction

  function automatic logic [ROWS_MAX-1:0] line_of(input int row);
    logic [ROWS_MAX-1:0] line;
    line      = '0;
    line[row] = 1'b1;
    return line;
  endfunction

  function automatic int row_of(input logic [ROWS_MAX-1:0] line);
    for (int i = 0; i < ROWS_MAX; i++)
      if (line[i]) return i;
    return -1;
  endfunction

  // ---- column levels ------------------------------------------------------
  // Each read pixel's count comes from its own two levels: the signal as
  // CLAMP falls and the reset level at SAMPLE. A read reset leaves STORE
  // lower than the frame's reset (the reset is taken with SEL high), so the
  // difference carries a zero-count level. The bench's first frame has no
  // windows and is its dark frame: its difference is that level, which later
  // counts take off.
  real column_step_v = 0.00845;
  real zero_v        = 0.0;
  bit  zero_known    = 1'b0;
  int  placed        = 0;
  real signal_level;
  real last_signal_level;
  int  first_counted;
  int  counted;

  function automatic int nearest(input real x);
    return (x >= 0.0) ? int'($floor(x + 0.5)) : -int'($floor(-x + 0.5));
  endfunction

  task automatic check_count(input int row, input real signal, input real reset_level);
    check(reset_level > 0.1, $sformatf("column %0.4f V at the reset read of row %0d", reset_level, row));
    if (!zero_known) begin
      check(placed == 0, "the dark frame placed photons");
      zero_v     = reset_level - signal;
      zero_known = 1'b1;
      check(zero_v < 3.0 * column_step_v && zero_v > -3.0 * column_step_v,
            $sformatf("zero-count level %0.4f V, more than three steps", zero_v));
    end
    counted = nearest((reset_level - signal - zero_v) / column_step_v);
    check(counted == placed,
          $sformatf("row %0d count %0d (column %0.4f V against %0.4f V), placed %0d",
                    row, counted, signal, reset_level, placed));
  endtask

  // ---- output monitor -----------------------------------------------------
  // Outputs are flops, so they are sampled mid-cycle; an edge is dated at the
  // rising clock edge before the sample. Outputs leave X at the first clock in
  // Icarus, so the monitor starts once the bench is armed.
  bit                  armed         = 1'b0;
  bit                  primed        = 1'b0;
  logic [ROWS_MAX-1:0] rst_before;
  logic [ROWS_MAX-1:0] sel_before;
  logic [ROWS_MAX-1:0] read_rst;
  logic [ROWS_MAX-1:0] read_rst_before;
  logic                gate_before;
  logic                clamp_before;
  logic                sample_before;
  logic                busy_before;
  logic                whole_reset;
  logic                whole_reset_before;

  real start_time         = 0.0;
  real rst_rise_time      = 0.0;
  real rst_fall_time      = 0.0;
  real gate_rise_time     = 0.0;
  real sel_rise_time      = 0.0;
  real sel_fall_time      = 0.0;
  real clamp_fall_time    = 0.0;
  real read_rst_rise_time = 0.0;
  real read_rst_fall_time = 0.0;
  real sample_rise_time   = 0.0;
  real busy_rise_time     = 0.0;
  int  windows_seen       = 0;
  int  samples_seen       = 0;
  int  rows_seen          = 0;
  int  reading_row        = -1;
  int  frames_done        = 0;
  int  frames_at_busy     = 0;
  int  frame_cycle        = 1 << 30;

  assign whole_reset = &rst;
  assign read_rst    = whole_reset ? '0 : rst;

  // the frame's outputs from the registers, cycle by cycle after RST falls
  logic [ROWS_MAX-1:0] sel_expected;
  logic [ROWS_MAX-1:0] read_rst_expected;
  logic                clamp_expected;
  logic                sample_expected;

  task automatic expect_cycle(input int cycle);
    int row, phase;
    sel_expected      = '0;
    read_rst_expected = '0;
    clamp_expected    = 1'b1;
    sample_expected   = 1'b0;
    if (cycle >= read_start()) begin
      row   = (cycle - read_start()) / row_cycles();
      phase = (cycle - read_start()) % row_cycles();
      if (row < rows_expected) begin
        if (phase < row_cycles() - GAP_CYCLES) sel_expected = line_of(row);
        if (phase >= select_expected + HOLD_CYCLES && phase < select_expected + HOLD_CYCLES + CLEAR_CYCLES)
          read_rst_expected = line_of(row);
        clamp_expected  = (phase < select_expected);
        sample_expected = (phase == row_cycles() - GAP_CYCLES - 1);
      end
    end
  endtask

  always @(negedge clock) if (armed) begin
    real edge_time;
    int  sel_count;
    int  row;
    edge_time = $realtime - CLOCK_NS / 2.0;
    sel_count = $countones(sel);

    if (!primed) begin
      primed             = 1'b1;
      rst_before         = rst;
      sel_before         = sel;
      read_rst_before    = read_rst;
      gate_before        = gate;
      clamp_before       = clamp;
      sample_before      = sample;
      busy_before        = busy;
      whole_reset_before = whole_reset;
    end

    // ---- every cycle ----
    check_cycle(sel_count <= 1, $sformatf("%0d SEL lines high", sel_count));
    check_cycle(!gate || sel == '0, "SEL high in a window");
    check_cycle(!whole_reset || sel == '0, "SEL high in the whole reset");
    check_cycle(read_rst == '0 || (sel_count == 1 && read_rst == sel), "RST high on a row not read");
    check_cycle(!sample || sel_count == 1, "SAMPLE with no row selected");
    check_cycle(clamp || (busy && !gate && !whole_reset), "CLAMP low outside a row read");
    if (!whole_reset && whole_reset_before)     frame_cycle = 0;
    else if (whole_reset && whole_reset_before) frame_cycle = 1 << 30;
    else                                        frame_cycle++;
    if (whole_reset && !whole_reset_before)
      check_cycle(frame_cycle == read_start() + rows_expected * row_cycles(),
                  $sformatf("RST rose %0d cycles after it fell, expected %0d",
                            frame_cycle, read_start() + rows_expected * row_cycles()));
    else if (!whole_reset && frame_cycle == read_start() + rows_expected * row_cycles())
      check_cycle(1'b0, $sformatf("RST still low %0d cycles after it fell", frame_cycle));
    if (!whole_reset && frame_cycle < read_start() + rows_expected * row_cycles()) begin
      expect_cycle(frame_cycle);
      check_cycle(sel == sel_expected,
                  $sformatf("SEL %h in cycle %0d of the frame, expected %h", sel, frame_cycle, sel_expected));
      check_cycle(read_rst == read_rst_expected,
                  $sformatf("RST %h in cycle %0d of the frame, expected %h", read_rst, frame_cycle, read_rst_expected));
      check_cycle(clamp == clamp_expected,
                  $sformatf("CLAMP %b in cycle %0d of the frame", clamp, frame_cycle));
      check_cycle(sample == sample_expected,
                  $sformatf("SAMPLE %b in cycle %0d of the frame", sample, frame_cycle));
    end

    // ---- whole reset ----
    if (whole_reset && !whole_reset_before) begin
      check(!gate, "RST rose while GATE was high");
      check(rows_seen == rows_expected, $sformatf("%0d rows read, expected %0d", rows_seen, rows_expected));
      check(cycle_faults == 0, $sformatf("%0d faulty cycles in the frame", cycle_faults));
      cycle_faults  = 0;
      rst_rise_time = edge_time;
    end

    if (!whole_reset && whole_reset_before) begin
      if (rst_rise_time > start_time)
        check(near(edge_time - rst_rise_time, reset_expected * CLOCK_NS),
              $sformatf("RST high %0.1f ns, expected %0d cycles",
                        edge_time - rst_rise_time, reset_expected));
      else
        check(edge_time - start_time > reset_expected * CLOCK_NS - TOLERANCE_NS,
              $sformatf("RST high %0.1f ns after START, expected at least %0d cycles",
                        edge_time - start_time, reset_expected));
      check(rst == '0, "a row's RST stayed high after the whole reset");
      rst_fall_time = edge_time;
      windows_seen  = 0;
      rows_seen     = 0;
    end

    // ---- windows ----
    if (gate && !gate_before) begin
      check(rst == '0, "GATE rose while RST was high");
      check(sel == '0, "GATE rose while SEL was high");
      check(clamp, "GATE rose while CLAMP was low");
      check(windows_seen < windows_expected,
            $sformatf("window %0d of %0d programmed", windows_seen + 1, windows_expected));
      if (windows_seen == 0)
        check(near(edge_time - rst_fall_time, wait_expected * CLOCK_NS),
              $sformatf("GATE rose %0.1f ns after RST fell, expected %0d cycles",
                        edge_time - rst_fall_time, wait_expected));
      else
        check(near(edge_time - gate_rise_time, period_expected * CLOCK_NS),
              $sformatf("windows %0.1f ns apart, expected %0d cycles",
                        edge_time - gate_rise_time, period_expected));
      windows_seen++;
      gate_rise_time = edge_time;
    end

    if (!gate && gate_before)
      check(near(edge_time - gate_rise_time, gate_expected * CLOCK_NS),
            $sformatf("GATE high %0.1f ns, expected %0d cycles",
                      edge_time - gate_rise_time, gate_expected));

    // ---- row selected ----
    if ((sel & ~sel_before) != '0) begin
      row = row_of(sel & ~sel_before);
      check(sel_before == '0, "SEL rose while another row was selected");
      check(!gate && !whole_reset && read_rst == '0, "SEL rose while RST or GATE was high");
      check(row == rows_seen, $sformatf("row %0d selected, expected row %0d", row, rows_seen));
      check(rows_seen < rows_expected, $sformatf("row %0d selected of %0d programmed", rows_seen + 1, rows_expected));
      check(clamp, "CLAMP low as SEL rose");
      if (rows_seen == 0) begin
        check(windows_seen == windows_expected,
              $sformatf("SEL after %0d windows of %0d", windows_seen, windows_expected));
        if (windows_expected == 0)
          check(near(edge_time - rst_fall_time, wait_expected * CLOCK_NS),
                "SEL of a frame without windows not at the end of the wait");
        else
          check(near(edge_time - gate_rise_time, period_expected * CLOCK_NS),
                "SEL not one period after the last window opened");
      end else begin
        check(near(edge_time - sel_fall_time, GAP_CYCLES * CLOCK_NS),
              $sformatf("SEL of row %0d rose %0.1f ns after the last fell, expected %0d cycles",
                        row, edge_time - sel_fall_time, GAP_CYCLES));
      end
      check(near(edge_time - rst_fall_time, (read_start() + rows_seen * row_cycles()) * CLOCK_NS),
            $sformatf("row %0d read from %0.1f ns after RST fell, expected %0d cycles",
                      row, edge_time - rst_fall_time, read_start() + rows_seen * row_cycles()));
      reading_row   = row;
      samples_seen  = 0;
      sel_rise_time = edge_time;
    end

    // ---- clamp released, signal level ----
    if (!clamp && clamp_before) begin
      check(sel_count == 1 && row_of(sel) == reading_row, "CLAMP fell outside the row's SEL");
      check(near(edge_time - sel_rise_time, select_expected * CLOCK_NS),
            $sformatf("signal phase %0.1f ns, expected %0d cycles",
                      edge_time - sel_rise_time, select_expected));
      clamp_fall_time = edge_time;
      if (reading_row == 0)        signal_level      = col;
      if (reading_row == last_row) last_signal_level = last_col;
    end

    // ---- read reset ----
    if ((read_rst & ~read_rst_before) != '0) begin
      check(read_rst == sel && row_of(read_rst) == reading_row,
            $sformatf("RST of row %0d rose while row %0d was read", row_of(read_rst), reading_row));
      check(!clamp && edge_time - clamp_fall_time > HOLD_CYCLES * CLOCK_NS - TOLERANCE_NS,
            $sformatf("read RST rose %0.1f ns after CLAMP fell, at least %0d cycles needed",
                      edge_time - clamp_fall_time, HOLD_CYCLES));
      check(near(edge_time - clamp_fall_time, HOLD_CYCLES * CLOCK_NS),
            $sformatf("read RST rose %0.1f ns after CLAMP fell, expected %0d cycles",
                      edge_time - clamp_fall_time, HOLD_CYCLES));
      read_rst_rise_time = edge_time;
    end

    if ((~read_rst & read_rst_before) != '0 && !whole_reset) begin
      check(near(edge_time - read_rst_rise_time, CLEAR_CYCLES * CLOCK_NS),
            $sformatf("read RST high %0.1f ns, expected %0d cycles",
                      edge_time - read_rst_rise_time, CLEAR_CYCLES));
      check(sel[reading_row], "SEL fell before the read RST");
      read_rst_fall_time = edge_time;
    end

    // ---- sample, reset level ----
    // SAMPLE is the settle's last cycle, so the edge that ends it, where the
    // column output is taken, comes exactly SETTLE_CYCLES after RST falls.
    if (sample && !sample_before) begin
      check(sel_count == 1 && row_of(sel) == reading_row, "SAMPLE outside the row's SEL");
      check(near(edge_time + CLOCK_NS - read_rst_fall_time, SETTLE_CYCLES * CLOCK_NS),
            $sformatf("SAMPLE ends %0.1f ns after the read RST fell, expected %0d cycles",
                      edge_time + CLOCK_NS - read_rst_fall_time, SETTLE_CYCLES));
      check(near(edge_time - sel_rise_time, (row_cycles() - GAP_CYCLES - 1) * CLOCK_NS),
            "SAMPLE not at the end of SEL");
      samples_seen++;
      sample_rise_time = edge_time;
      if (reading_row == 0) begin
        check_count(0, signal_level, col);
        first_counted = counted;
      end
      if (reading_row == last_row) begin
        check_count(last_row, last_signal_level, last_col);
        $display("frame %0d: windows %0d, rows %0d, photons placed %0d, counted %0d on row 0 and %0d on row %0d",
                 frames_done + 1, windows_expected, rows_expected, placed, first_counted, counted, last_row);
      end
    end

    if (!sample && sample_before)
      check(near(edge_time - sample_rise_time, CLOCK_NS), "SAMPLE not one cycle long");

    // ---- row deselected ----
    if ((~sel & sel_before) != '0) begin
      check(row_of(~sel & sel_before) == reading_row, "SEL of a row not read fell");
      check(near(edge_time - sel_rise_time, (row_cycles() - GAP_CYCLES) * CLOCK_NS),
            $sformatf("SEL high %0.1f ns, expected %0d cycles",
                      edge_time - sel_rise_time, row_cycles() - GAP_CYCLES));
      check(samples_seen == 1, $sformatf("%0d SAMPLE strobes in one SEL", samples_seen));
      check(near(edge_time - sample_rise_time, CLOCK_NS), "SAMPLE not in the last cycle of SEL");
      check(!clamp, "CLAMP rose with SEL");
      sel_fall_time = edge_time;
      rows_seen++;
      if (rows_seen == rows_expected) frames_done++;
    end

    if (clamp && !clamp_before) begin
      check(near(edge_time - clamp_fall_time,
                 (HOLD_CYCLES + CLEAR_CYCLES + SETTLE_CYCLES + GAP_CYCLES) * CLOCK_NS),
            $sformatf("CLAMP low %0.1f ns, expected %0d cycles", edge_time - clamp_fall_time,
                      HOLD_CYCLES + CLEAR_CYCLES + SETTLE_CYCLES + GAP_CYCLES));
      check(near(edge_time - sel_fall_time, GAP_CYCLES * CLOCK_NS), "CLAMP not one gap after SEL fell");
    end

    // ---- frame length ----
    if (busy && !busy_before) begin
      busy_rise_time = edge_time;
      frames_at_busy = frames_done;
    end

    if (!busy && busy_before) begin
      check(frames_done > frames_at_busy, "BUSY fell before a frame was read");
      check(near(edge_time - busy_rise_time, (frames_done - frames_at_busy) * frame_cycles() * CLOCK_NS),
            $sformatf("BUSY high %0.1f ns for %0d frames of %0d cycles",
                      edge_time - busy_rise_time, frames_done - frames_at_busy, frame_cycles()));
    end

    rst_before         = rst;
    sel_before         = sel;
    read_rst_before    = read_rst;
    gate_before        = gate;
    clamp_before       = clamp;
    sample_before      = sample;
    busy_before        = busy;
    whole_reset_before = whole_reset;
  end

  // ---- photons ------------------------------------------------------------
  // Fixed seed, times on a 10 ps grid. Each frame places photons in the wait,
  // inside each window (counted), in the gaps, during row 0's SEL, and 3 ns
  // after some counted ones, inside their dead time.
  int unsigned random_state = 32'h2545_f491;

  function automatic int unsigned next_random();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  function automatic real uniform(input real low, input real high);
    int unsigned steps;
    steps = int'($floor((high - low) * 100.0)) + 1;
    return low + (next_random() % steps) * 0.01;
  endfunction

  real frame_zero;
  real last_photon;

  // A frame that ends before its schedule (a wrong window count) drops the
  // rest of its photons, so that they never land in the next frame. The wait
  // is cut into clock-long pieces to notice the end.
  int frame_of_photons;

  task automatic fire(input real at);
    real target;
    target      = frame_zero + at;
    last_photon = at;
    while (target - $realtime > 0.0005 && frames_done == frame_of_photons)
      #((target - $realtime > CLOCK_NS) ? CLOCK_NS : target - $realtime);
    if (frames_done != frame_of_photons) return;
    photon = 1'b1;
    #0.5 photon = 1'b0;
  endtask

  task automatic photons_for_frame();
    real opening, closing, earliest, at, gap_start;
    frame_zero       = $realtime;
    frame_of_photons = frames_done;
    last_photon      = -1.0e6;
    placed           = 0;

    // wait after reset
    fire(uniform(20.0, wait_expected * CLOCK_NS / 2.0));
    gap_start = last_photon + 1.0;

    for (int window = 0; window < windows_expected; window++) begin
      opening = (wait_expected + window * period_expected) * CLOCK_NS;
      closing = opening + gate_expected * CLOCK_NS;

      // outside, before the window: a wide gap keeps it clear of the
      // window's first photon, a narrow one may shut the window out
      if (opening - gap_start > SPACING_NS + 2.0 * MARGIN_NS) begin
        if (next_random() % 3 != 0)
          fire(uniform(gap_start + MARGIN_NS, opening - SPACING_NS));
      end else if (opening - gap_start > 2.0 * MARGIN_NS + 1.0 && next_random() % 2 == 0) begin
        fire(uniform(gap_start + MARGIN_NS, opening - MARGIN_NS - 1.0));
      end

      // inside, as many as the spacing allows
      forever begin
        if (placed >= PLACED_LIMIT) break;
        earliest = (last_photon + SPACING_NS > opening + MARGIN_NS)
                   ? last_photon + SPACING_NS : opening + MARGIN_NS;
        if (earliest > closing - MARGIN_NS - 1.0) break;
        at = uniform(earliest, (earliest + 30.0 < closing - MARGIN_NS - 1.0)
                               ? earliest + 30.0 : closing - MARGIN_NS - 1.0);
        fire(at);
        placed++;
        if (next_random() % 3 == 0) fire(at + DEAD_NS);
      end
      gap_start = (last_photon + 1.0 > closing) ? last_photon + 1.0 : closing;
    end

    // during row 0's signal phase
    at = read_start() * CLOCK_NS;
    fire(uniform(at + 20.0, at + select_expected * CLOCK_NS / 2.0));
  endtask

  always @(negedge whole_reset) if (armed) photons_for_frame();

  // ---- register port ------------------------------------------------------
  task automatic write_register(input int address, input int value);
    @(negedge clock);
    reg_write   = 1'b1;
    reg_address = address[2:0];
    reg_data    = value[9:0];
    @(negedge clock);
    reg_write   = 1'b0;
  endtask

  task automatic program_frame(input int reset_cycles, input int wait_cycles,
                               input int windows, input int gate_cycles,
                               input int period_cycles, input int select_cycles,
                               input int rows);
    write_register(1, reset_cycles);
    write_register(2, wait_cycles);
    write_register(3, windows);
    write_register(4, gate_cycles);
    write_register(5, period_cycles);
    write_register(6, select_cycles);
    write_register(7, rows);
    reset_expected   = (reset_cycles == 0) ? 1 : reset_cycles;
    wait_expected    = (wait_cycles < WAIT_LEAST) ? WAIT_LEAST : wait_cycles;
    windows_expected = windows;
    gate_expected    = (gate_cycles == 0) ? 1 : gate_cycles;
    period_expected  = (period_cycles > gate_expected) ? period_cycles : gate_expected + 1;
    select_expected  = (select_cycles < SELECT_LEAST) ? SELECT_LEAST : select_cycles;
    rows_expected    = (rows == 0) ? 1 : (rows > ROWS_MAX) ? ROWS_MAX : rows;
    last_row         = rows_expected - 1;
  endtask

  task automatic start_frames(input bit repeat_frames);
    write_register(0, repeat_frames ? 3 : 1);
    start_time = $realtime - CLOCK_NS / 2.0;
  endtask

  // Waits for the frames in flight to end, a bounded number of cycles.
  task automatic wait_idle();
    int cycles;
    cycles = 0;
    while (!busy && cycles < 8) begin
      @(posedge clock);
      cycles++;
    end
    while (busy && cycles < FRAME_LIMIT) begin
      @(posedge clock);
      cycles++;
    end
    check(!busy, "frame did not end");
    repeat (20) @(posedge clock);
  endtask

  task automatic run_frame(input int reset_cycles, input int wait_cycles,
                           input int windows, input int gate_cycles,
                           input int period_cycles, input int select_cycles,
                           input int rows);
    int frames_before;
    frames_before = frames_done;
    program_frame(reset_cycles, wait_cycles, windows, gate_cycles, period_cycles, select_cycles, rows);
    start_frames(1'b0);
    wait_idle();
    check(frames_done == frames_before + 1, $sformatf("%0d frames ran, expected 1", frames_done - frames_before));
  endtask

  // ---- frames -------------------------------------------------------------
  initial begin
    int frames_before;
    if ($value$plusargs("column_step_mv=%f", column_step_v)) column_step_v = column_step_v / 1000.0;

    repeat (3) @(posedge clock);
    @(negedge clock) reset_n = 1'b1;
    armed = 1'b1;
    repeat (5) @(posedge clock);

    // no windows, least wait, least select, one row: the dark frame
    run_frame(20, 0, 0, 5, 10, 0, 1);

    // least wait, four wide windows
    run_frame(50, 0, 4, 10, 30, 60, 2);

    // longer wait, one short window
    run_frame(100, 150, 1, 2, 5, 60, 3);

    // one cycle under the floor, tight windows
    run_frame(10, 99, 8, 6, 7, 65, 1);

    // period not above the width: one cycle low between windows
    run_frame(30, 100, 3, 20, 20, 0, 4);

    // one-cycle windows
    run_frame(0, 10, 5, 1, 8, 61, 2);

    // back to back: two frames, repeat cleared during the second, and a
    // START written mid-frame that must be ignored
    frames_before = frames_done;
    program_frame(25, 120, 6, 12, 25, 70, 3);
    start_frames(1'b1);
    @(posedge sample);
    @(negedge whole_reset);
    write_register(0, 1);
    write_register(0, 0);
    wait_idle();
    check(frames_done == frames_before + 2, $sformatf("%0d repeated frames ran, expected 2", frames_done - frames_before));

    // many windows
    run_frame(40, 0, 20, 9, 16, 60, 2);

    // ---- boundary frames ----------------------------------------------
    // least of every register: RESET and GATE 0 count as 1, WAIT and SELECT
    // 0 take their floors, PERIOD 0 gives one cycle low, ROWS 0 reads one row
    run_frame(0, 0, 1, 0, 0, 0, 0);

    // each floor at its edge, ROWS one above its greatest
    run_frame(10, 101, 2, 3, 6, 59, 2);
    run_frame(10, 99, 1, 3, 6, 1, 65);

    // greatest of every timing register; GATE 1023 leaves PERIOD 1023 one
    // cycle short, so the period takes the width plus one
    run_frame(1023, 1023, 2, 1023, 1023, 1023, 2);
    run_frame(20, 0, 3, 1022, 1023, 60, 1023);

    // windows across the top bit and at the register's greatest, ROWS at
    // its greatest
    run_frame(20, 0, 127, 1, 2, 60, 64);
    run_frame(20, 0, 128, 1, 2, 60, 1);
    run_frame(20, 0, 255, 2, 4, 60, 2);

    // ---- writes during a frame ------------------------------------------
    // Every timing register written while RST is high; the frame keeps its
    // programmed timing, and so does the next, started without a write.
    frames_before = frames_done;
    program_frame(40, 120, 3, 8, 20, 70, 2);
    start_frames(1'b0);
    write_register(1, 5);
    write_register(2, 300);
    write_register(3, 7);
    write_register(4, 15);
    write_register(5, 40);
    write_register(6, 90);
    write_register(7, 5);
    check(whole_reset, "writes during the frame outlasted its reset phase");
    wait_idle();
    start_frames(1'b0);
    wait_idle();
    check(frames_done == frames_before + 2,
          $sformatf("%0d frames ran around writes during a frame, expected 2", frames_done - frames_before));

    // ROWS written while row 0 is read, and SELECT while row 1 is
    frames_before = frames_done;
    program_frame(20, 0, 1, 2, 4, 60, 3);
    start_frames(1'b0);
    @(posedge sel[0]);
    write_register(7, 1);
    @(posedge sel[1]);
    write_register(6, 200);
    check(busy, "writes during the read outlasted the frame");
    wait_idle();
    start_frames(1'b0);
    wait_idle();
    check(frames_done == frames_before + 2,
          $sformatf("%0d frames ran around writes during a read, expected 2", frames_done - frames_before));

    // no windows again: count zero on one row
    run_frame(20, 0, 0, 5, 10, 0, 1);

    check(cycle_faults == 0, $sformatf("%0d faulty cycles after the last frame", cycle_faults));
    $display("frames = %0d", frames_done);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // ---- time limit ---------------------------------------------------------
  initial begin
    #(TIME_LIMIT);
    $display("FAIL: bench did not end within %0.0f ns", TIME_LIMIT);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
