// ---------------------------------------------------------------------------
// olacount_seq_tb.sv    sequencer frames checked on the pixel model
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
  localparam int  SELECT_LEAST = 40;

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

  // ---- sequencer and pixel ------------------------------------------------
  logic       clock       = 1'b0;
  logic       reset_n     = 1'b0;
  logic       reg_write   = 1'b0;
  logic [2:0] reg_address = 3'd0;
  logic [9:0] reg_data    = 10'd0;
  logic       photon      = 1'b0;
  logic       rst;
  logic       gate;
  logic       sel;
  logic       sample;
  logic       busy;
  real        col;
  real        store;

  olacount_seq sequencer (
    .clock, .reset_n, .reg_write, .reg_address, .reg_data,
    .rst, .gate, .sel, .sample, .busy
  );

  olacount_pixel pixel (.photon, .gate, .rst, .sel, .col, .store);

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

  // ---- expected timing ----------------------------------------------------
  // What the registers hold, with the floors that the hardware enforces.
  int  reset_expected;
  int  wait_expected;
  int  windows_expected;
  int  gate_expected;
  int  period_expected;
  int  select_expected;
  bit  reference_frame;

  // ---- edge checks --------------------------------------------------------
  real start_time       = 0.0;
  real rst_rise_time    = 0.0;
  real rst_fall_time    = 0.0;
  real gate_rise_time   = 0.0;
  real sel_rise_time    = 0.0;
  real sample_rise_time = 0.0;
  int  windows_seen     = 0;
  int  samples_seen     = 0;
  int  frames_done      = 0;

  // Outputs leave X at the first clock in Icarus; edges count from then on.
  bit  armed            = 1'b0;

  always @(posedge rst) if (armed) begin
    check(!gate, "RST rose while GATE was high");
    rst_rise_time = $realtime;
  end

  always @(negedge rst) if (armed) begin
    if (rst_rise_time > start_time)
      check(near($realtime - rst_rise_time, reset_expected * CLOCK_NS),
            $sformatf("RST high %0.1f ns, expected %0d cycles",
                      $realtime - rst_rise_time, reset_expected));
    else
      check($realtime - start_time > reset_expected * CLOCK_NS - TOLERANCE_NS,
            $sformatf("RST high %0.1f ns after START, expected at least %0d cycles",
                      $realtime - start_time, reset_expected));
    rst_fall_time = $realtime;
    windows_seen  = 0;
    samples_seen  = 0;
  end

  always @(posedge gate) if (armed) begin
    check(!rst, "GATE rose while RST was high");
    check(!sel, "GATE rose while SEL was high");
    check(windows_seen < windows_expected,
          $sformatf("window %0d of %0d programmed", windows_seen + 1, windows_expected));
    if (windows_seen == 0)
      check(near($realtime - rst_fall_time, wait_expected * CLOCK_NS),
            $sformatf("GATE rose %0.1f ns after RST fell, expected %0d cycles",
                      $realtime - rst_fall_time, wait_expected));
    else
      check(near($realtime - gate_rise_time, period_expected * CLOCK_NS),
            $sformatf("windows %0.1f ns apart, expected %0d cycles",
                      $realtime - gate_rise_time, period_expected));
    windows_seen++;
    gate_rise_time = $realtime;
  end

  always @(negedge gate) if (armed)
    check(near($realtime - gate_rise_time, gate_expected * CLOCK_NS),
          $sformatf("GATE high %0.1f ns, expected %0d cycles",
                    $realtime - gate_rise_time, gate_expected));

  always @(posedge sel) if (armed) begin
    check(!rst && !gate, "SEL rose while RST or GATE was high");
    check(windows_seen == windows_expected,
          $sformatf("SEL after %0d windows of %0d", windows_seen, windows_expected));
    if (windows_expected == 0)
      check(near($realtime - rst_fall_time, wait_expected * CLOCK_NS),
            "SEL of a frame without windows not at the end of the wait");
    else
      check(near($realtime - gate_rise_time, period_expected * CLOCK_NS),
            "SEL not one period after the last window opened");
    sel_rise_time = $realtime;
  end

  always @(negedge sel) if (armed) begin
    check(near($realtime - sel_rise_time, select_expected * CLOCK_NS),
          $sformatf("SEL high %0.1f ns, expected %0d cycles",
                    $realtime - sel_rise_time, select_expected));
    check(samples_seen == 1, $sformatf("%0d SAMPLE strobes in one SEL", samples_seen));
    check(near($realtime - sample_rise_time, CLOCK_NS), "SAMPLE not in the last cycle of SEL");
    frames_done++;
  end

  always @(negedge sample) if (armed)
    check(near($realtime - sample_rise_time, CLOCK_NS), "SAMPLE not one cycle long");

  // ---- count at SAMPLE ----------------------------------------------------
  // The frame without windows gives the column's reset level; every count is
  // read against it and rounded with the column step.
  real column_step_v = 0.00845;
  real column_reset  = 0.0;
  bit  have_reset    = 1'b0;
  int  placed        = 0;
  int  counted;

  function automatic int nearest(input real x);
    return (x >= 0.0) ? int'($floor(x + 0.5)) : -int'($floor(-x + 0.5));
  endfunction

  always @(posedge sample) if (armed) begin
    check(sel, "SAMPLE outside SEL");
    check(near($realtime - sel_rise_time, (select_expected - 1) * CLOCK_NS),
          "SAMPLE not at the end of SEL");
    samples_seen++;
    sample_rise_time = $realtime;
    #(CLOCK_NS / 2.0);
    if (reference_frame && !have_reset) begin
      column_reset = col;
      have_reset   = 1'b1;
      check(col > 0.1, $sformatf("column %0.4f V at the reset read", col));
    end else begin
      counted = nearest((column_reset - col) / column_step_v);
      check(have_reset, "count read before any reset read");
      check(counted == placed,
            $sformatf("count %0d (column %0.4f V), placed %0d", counted, col, placed));
      $display("frame %0d: windows %0d, photons placed %0d, counted %0d",
               frames_done + 1, windows_expected, placed, counted);
    end
  end

  // ---- photons ------------------------------------------------------------
  // Fixed seed, times on a 10 ps grid. Each frame places photons in the wait,
  // inside each window (counted), in the gaps, during SEL, and 3 ns after some
  // counted ones, inside their dead time.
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

    // during SEL
    at = (wait_expected + windows_expected * period_expected) * CLOCK_NS;
    fire(uniform(at + 20.0, at + select_expected * CLOCK_NS / 2.0));
  endtask

  always @(negedge rst) if (armed) photons_for_frame();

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
                               input int period_cycles, input int select_cycles);
    write_register(1, reset_cycles);
    write_register(2, wait_cycles);
    write_register(3, windows);
    write_register(4, gate_cycles);
    write_register(5, period_cycles);
    write_register(6, select_cycles);
    reset_expected   = (reset_cycles == 0) ? 1 : reset_cycles;
    wait_expected    = (wait_cycles < WAIT_LEAST) ? WAIT_LEAST : wait_cycles;
    windows_expected = windows;
    gate_expected    = (gate_cycles == 0) ? 1 : gate_cycles;
    period_expected  = (period_cycles > gate_expected) ? period_cycles : gate_expected + 1;
    select_expected  = (select_cycles < SELECT_LEAST) ? SELECT_LEAST : select_cycles;
    reference_frame  = (windows == 0);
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
                           input int period_cycles, input int select_cycles);
    int frames_before;
    frames_before = frames_done;
    program_frame(reset_cycles, wait_cycles, windows, gate_cycles, period_cycles, select_cycles);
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

    // reset read: no windows, least wait, least select
    run_frame(20, 0, 0, 5, 10, 0);

    // least wait, four wide windows
    run_frame(50, 0, 4, 10, 30, 40);

    // longer wait, one short window
    run_frame(100, 150, 1, 2, 5, 60);

    // one cycle under the floor, tight windows
    run_frame(10, 99, 8, 6, 7, 45);

    // period not above the width: one cycle low between windows
    run_frame(30, 100, 3, 20, 20, 0);

    // one-cycle windows
    run_frame(0, 10, 5, 1, 8, 41);

    // back to back: two frames, repeat cleared during the second, and a
    // START written mid-frame that must be ignored
    frames_before = frames_done;
    program_frame(25, 120, 6, 12, 25, 50);
    start_frames(1'b1);
    @(posedge sample);
    @(negedge rst);
    write_register(0, 1);
    write_register(0, 0);
    wait_idle();
    check(frames_done == frames_before + 2, $sformatf("%0d repeated frames ran, expected 2", frames_done - frames_before));

    // many windows
    run_frame(40, 0, 20, 9, 16, 40);

    // ---- boundary frames ----------------------------------------------
    // least of every register: RESET and GATE 0 count as 1, WAIT and SELECT
    // 0 take their floors, PERIOD 0 gives one cycle low
    run_frame(0, 0, 1, 0, 0, 0);

    // each floor at its edge
    run_frame(10, 101, 2, 3, 6, 39);
    run_frame(10, 99, 1, 3, 6, 1);

    // greatest of every timing register; GATE 1023 leaves PERIOD 1023 one
    // cycle short, so the period takes the width plus one
    run_frame(1023, 1023, 2, 1023, 1023, 1023);
    run_frame(20, 0, 3, 1022, 1023, 40);

    // windows across the top bit and at the register's greatest
    run_frame(20, 0, 127, 1, 2, 40);
    run_frame(20, 0, 128, 1, 2, 40);
    run_frame(20, 0, 255, 2, 4, 40);

    // ---- writes during a frame ------------------------------------------
    // Every timing register written while RST is high; the frame keeps its
    // programmed timing, and so does the next, started without a write.
    frames_before = frames_done;
    program_frame(40, 120, 3, 8, 20, 50);
    start_frames(1'b0);
    write_register(1, 5);
    write_register(2, 300);
    write_register(3, 7);
    write_register(4, 15);
    write_register(5, 40);
    write_register(6, 90);
    check(rst, "writes during the frame outlasted its reset phase");
    wait_idle();
    start_frames(1'b0);
    wait_idle();
    check(frames_done == frames_before + 2,
          $sformatf("%0d frames ran around writes during a frame, expected 2", frames_done - frames_before));

    // no windows again: count zero against the reset read
    run_frame(20, 0, 0, 5, 10, 0);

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
