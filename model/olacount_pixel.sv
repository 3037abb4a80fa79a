// ----------------------------------------------------------------------------
// olacount_pixel.sv    real-number model of the counting pixel
// ----------------------------------------------------------------------------
// Times in ns, levels in volts. Tables come from the model bench's transistor
// runs at one corner (+tables=FILE); without the plusarg the typical values
// below stand in. The step's history terms are the time since the last
// reset, the interval to the previous photon (re-arm table) and whether the
// last window closed inside the dead time (held table).
`timescale 1ns/1ps

module olacount_pixel (
  input  logic photon,
  input  logic gate,
  input  logic rst,
  input  logic sel,
  output real  col,
  output real  store
);

  // ---- tables ----------------------------------------------------------------
  // One row set a table: x ascending or descending, y linear between rows.
  localparam int ROWS  = 128;
  localparam int STEP  = 0;     // step (V) against STORE (V)
  localparam int DROOP = 1;     // dV/dt (V/us) against STORE
  localparam int SF    = 2;     // COL with SEL high against STORE held with SEL low
  localparam int RESID = 3;     // STORE change across a SEL pulse against STORE
  localparam int OPEN  = 4;     // share of a step against photon time less gate rise (ns)
  localparam int CLOSE = 5;     // share of a step against photon time less gate fall (ns)
  localparam int REARM = 6;     // share of a step against the recovery's age (ns)
  localparam int AGAIN = 7;     // recovery offset of a restart against its age (ns)
  localparam int DRIFT = 8;     // step's relative change against the time since RST fell (us)
  localparam int HELD  = 9;     // OPEN after a window closed inside the dead time
  localparam int COUNT = 10;

  real reset_v;
  real reset_sel_v;
  real dead_ns;
  int  rows [COUNT];
  real tx   [COUNT][ROWS];
  real ty   [COUNT][ROWS];

  task automatic set_row(input int id, input int i, input real x, input real y);
    tx[id][i] = x;
    ty[id][i] = y;
    if (i + 1 > rows[id]) rows[id] = i + 1;
  endtask

  // typical values, in place of tables
  task automatic typical();
    reset_v     = 1.806;
    reset_sel_v = 1.793;
    dead_ns     = 10.4;
    for (int id = 0; id < COUNT; id++) rows[id] = 0;
    set_row(STEP,  0, 1.806,  0.0094);
    set_row(STEP,  1, 1.0,    0.0094);
    set_row(DROOP, 0, 1.806,  0.0);
    set_row(SF,    0, 1.806,  1.051);
    set_row(SF,    1, 1.0,    0.323);
    set_row(RESID, 0, 1.806,  0.0);
    set_row(OPEN,  0, -0.1,   0.0);
    set_row(OPEN,  1,  0.1,   1.0);
    set_row(HELD,  0, -0.1,   0.0);
    set_row(HELD,  1,  0.1,   1.0);
    set_row(CLOSE, 0, -0.1,   1.0);
    set_row(CLOSE, 1,  0.1,   0.0);
    set_row(REARM, 0, 10.3,   0.0);
    set_row(REARM, 1, 10.5,   1.0);
    set_row(AGAIN, 0,  0.0,   0.0);
    set_row(DRIFT, 0,  1.2,   0.0005);
    set_row(DRIFT, 1,  4.8,   0.0001);
    set_row(DRIFT, 2, 20.0,  -0.0016);
    set_row(DRIFT, 3, 80.0,  -0.0060);
  endtask

  // The packet is settled once P has ended, and the gate's edges up to then
  // are known: an event up to this long before the opening edge still sees it.
  localparam real LATENCY_NS = 2.0;
  localparam real UPDATE_NS  = 50.0;

  // ---- table reader ----------------------------------------------------------
  function automatic int rows_of(input int fd, input string want);
    string key;
    int    n;
    if ($fscanf(fd, "%s %d", key, n) != 2 || key != want)
      $fatal(1, "olacount_pixel: tables: expected '%s <rows>', read '%s'", want, key);
    if (n < 1 || n > ROWS)
      $fatal(1, "olacount_pixel: tables: %s has %0d rows (1 to %0d)", want, n, ROWS);
    return n;
  endfunction

  function automatic real value_of(input int fd, input string want);
    string key;
    real   value;
    if ($fscanf(fd, "%s %f", key, value) != 2 || key != want)
      $fatal(1, "olacount_pixel: tables: expected '%s <value>', read '%s'", want, key);
    return value;
  endfunction

  task automatic read_table(input int fd, input string name, input int id);
    real x, y;
    int  n;
    n = rows_of(fd, name);
    rows[id] = 0;
    for (int i = 0; i < n; i++) begin
      if ($fscanf(fd, "%f %f", x, y) != 2)
        $fatal(1, "olacount_pixel: tables: row %0d of %s unreadable", i + 1, name);
      set_row(id, i, x, y);
    end
  endtask

  task automatic read_sf(input int fd);
    real x, y, z;
    int  n;
    n = rows_of(fd, "sf");
    rows[SF]    = 0;
    rows[RESID] = 0;
    for (int i = 0; i < n; i++) begin
      if ($fscanf(fd, "%f %f %f", x, y, z) != 3)
        $fatal(1, "olacount_pixel: tables: row %0d of sf unreadable", i + 1);
      set_row(SF,    i, x, y);
      set_row(RESID, i, x, z);
    end
  endtask

  initial begin
    string path;
    int    fd;
    typical();
    if ($value$plusargs("tables=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "olacount_pixel: tables file %s not found", path);
      reset_v     = value_of(fd, "reset_v");
      reset_sel_v = value_of(fd, "reset_sel_v");
      dead_ns     = value_of(fd, "dead_ns");
      read_table(fd, "step", STEP);
      read_table(fd, "drift", DRIFT);
      read_table(fd, "droop", DROOP);
      read_sf(fd);
      read_table(fd, "open", OPEN);
      read_table(fd, "held", HELD);
      read_table(fd, "close", CLOSE);
      read_table(fd, "rearm", REARM);
      read_table(fd, "restart", AGAIN);
      $fclose(fd);
    end
  end

  // ---- interpolation ---------------------------------------------------------
  // Held flat beyond the end rows.
  function automatic real lookup(input int id, input real x);
    int n, lo, hi;
    n = rows[id];
    if (n == 1) return ty[id][0];
    lo = (tx[id][0] < tx[id][n-1]) ? 0 : n - 1;
    hi = n - 1 - lo;
    if (x <= tx[id][lo]) return ty[id][lo];
    if (x >= tx[id][hi]) return ty[id][hi];
    for (int i = 0; i < n - 1; i++)
      if ((x - tx[id][i]) * (x - tx[id][i+1]) <= 0.0)
        return ty[id][i] + (ty[id][i+1] - ty[id][i]) * (x - tx[id][i]) / (tx[id][i+1] - tx[id][i]);
    return ty[id][hi];
  endfunction

  // ---- storage node ----------------------------------------------------------
  real v_store   = 0.0;
  real t_settled = 0.0;

  // droop: dV/dt from the table at the present level, volts per us
  task automatic settle();
    v_store   = v_store + lookup(DROOP, v_store) * ($realtime - t_settled) / 1000.0;
    t_settled = $realtime;
    store     = v_store;
    col       = sel ? lookup(SF, v_store) : 0.0;
  endtask

  always #(UPDATE_NS) settle();

  // ---- reset -----------------------------------------------------------------
  // A reset with SEL high is tabled as the level that SEL's fall leaves, so
  // the level held while SEL is high is that less the residue the fall adds.
  function automatic real reset_level();
    if (!sel) return reset_v;
    return reset_sel_v - lookup(RESID, reset_sel_v);
  endfunction

  // The VBS tie's release leaves T_W a little long, and it recovers over
  // tens of microseconds (85 C) to milliseconds: the step carries a relative
  // change against the time since RST last fell. Before the first reset the
  // table's last row holds.
  real t_released = -1.0e30;

  always @(rst) begin
    settle();
    v_store = reset_level();
    if (!rst) t_released = $realtime;
    settle();
  end

  function automatic real step_at(input real t_event);
    return lookup(STEP, v_store) * (1.0 + lookup(DRIFT, (t_event - t_released) / 1000.0));
  endfunction

  // ---- readout ---------------------------------------------------------------
  // The follower's gate charge leaves STORE while SEL is high and returns, less
  // the residue, when SEL falls; COL is tabled against the SEL-low level.
  always @(posedge sel) settle();

  always @(negedge sel) begin
    settle();
    v_store = v_store + lookup(RESID, v_store);
    settle();
  end

  // ---- gate aperture ---------------------------------------------------------
  // A window that closes before the last photon's shaper has re-armed leaves
  // the gate latch slow to open the next one: that window's opening follows
  // the held table up to its last row, the reference's distance.
  real t_open      = -1.0e30;
  real t_close     = -1.0e30;
  real last_photon = -1.0e30;
  bit  held_close  = 1'b0;
  bit  held_open   = 1'b0;

  always @(posedge gate) begin
    t_open    = $realtime;
    held_open = held_close;
  end

  always @(negedge gate) begin
    t_close    = $realtime;
    held_close = (t_close - last_photon < dead_ns);
  end

  function automatic real opening(input real x);
    if (held_open && x < tx[HELD][rows[HELD]-1]) return lookup(HELD, x);
    return lookup(OPEN, x);
  endfunction

  function automatic real aperture(input real t_event);
    real share;
    if (t_open < -1.0e29) return 0.0;
    share = opening(t_event - t_open);
    if (t_close > t_open)
      share = share * lookup(CLOSE, t_event - t_close);
    return share;
  endfunction

  // ---- anode recovery ------------------------------------------------------
  // Passive recharge: a photon that finds the anode still above INV1's
  // threshold makes no edge and starts the recovery again (paralyzable). The
  // restart is not quite from the start, so the recovery carries an age: a
  // photon's share of a packet is tabled against the age it finds, and a
  // photon counted at less than half a packet leaves the next recovery an
  // offset in age. An event is counted when it takes half a packet or more,
  // its recovery share and its gate aperture together.
  real age_offset  = 0.0;
  real t_photon;
  real age;
  real share_now;
  int  packets     = 0;

  task automatic take_packet(input real t_event, input real share);
    real taken;
    #(LATENCY_NS);
    settle();
    taken   = share * aperture(t_event);
    v_store = v_store - taken * step_at(t_event);
    if (taken >= 0.5) packets++;
    settle();
  endtask

  // The task's arguments are its own for each call, so every fork keeps the
  // share that its photon found.
  task automatic arrive(input real t_event, input real share);
    fork
      take_packet(t_event, share);
    join_none
  endtask

  always @(posedge photon) begin
    t_photon  = $realtime;
    age       = t_photon - last_photon + age_offset;
    share_now = lookup(REARM, age);
    arrive(t_photon, share_now);
    age_offset  = (share_now < 0.5) ? lookup(AGAIN, age) : 0.0;
    last_photon = t_photon;
  end

endmodule
