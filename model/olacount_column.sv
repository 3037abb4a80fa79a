// ----------------------------------------------------------------------------
// olacount_column.sv    real-number model of the column's CDS read
// ----------------------------------------------------------------------------
// Times in ns, levels in volts. Tables come from the model bench's transistor
// run of the column block at one corner (+column=FILE); without the plusarg
// the typical values below stand in.
`timescale 1ns/1ps

module olacount_column (
  input  real  col,
  input  logic clamp,
  output real  out
);

  // ---- tables ----------------------------------------------------------------
  // OUT against COL less the COL held at CLAMP's fall, dV ascending, linear
  // between rows and held flat beyond the end rows.
  localparam int ROWS = 64;

  real clamp_v;
  int  rows;
  real dv_row  [ROWS];
  real out_row [ROWS];

  task automatic set_row(input int i, input real dv, input real level);
    dv_row[i]  = dv;
    out_row[i] = level;
    if (i + 1 > rows) rows = i + 1;
  endtask

  // typical values, in place of tables
  task automatic typical();
    clamp_v = 1.2497;
    rows    = 0;
    set_row(0, -0.0498, 1.3482);
    set_row(1,  0.0,    1.2487);
    set_row(2,  0.5475, 0.1549);
    set_row(3,  0.6469, 0.0015);
  endtask

  // ---- table reader ----------------------------------------------------------
  function automatic real value_of(input int fd, input string want);
    string key;
    real   value;
    if ($fscanf(fd, "%s %f", key, value) != 2 || key != want)
      $fatal(1, "olacount_column: column: expected '%s <value>', read '%s'", want, key);
    return value;
  endfunction

  task automatic read_table(input int fd);
    string key;
    real   dv, level;
    int    n;
    if ($fscanf(fd, "%s %d", key, n) != 2 || key != "out")
      $fatal(1, "olacount_column: column: expected 'out <rows>', read '%s'", key);
    if (n < 1 || n > ROWS)
      $fatal(1, "olacount_column: column: out has %0d rows (1 to %0d)", n, ROWS);
    rows = 0;
    for (int i = 0; i < n; i++) begin
      if ($fscanf(fd, "%f %f", dv, level) != 2)
        $fatal(1, "olacount_column: column: row %0d of out unreadable", i + 1);
      if (i > 0 && dv <= dv_row[i-1])
        $fatal(1, "olacount_column: column: row %0d of out does not follow in dV", i + 1);
      set_row(i, dv, level);
    end
    if ($fscanf(fd, "%s", key) == 1)
      $fatal(1, "olacount_column: column: '%s' after the out table", key);
  endtask

  // ---- interpolation ---------------------------------------------------------
  function automatic real lookup(input real dv);
    if (rows == 1 || dv <= dv_row[0]) return out_row[0];
    for (int i = 1; i < rows; i++)
      if (dv <= dv_row[i])
        return out_row[i-1] + (out_row[i] - out_row[i-1]) * (dv - dv_row[i-1])
                              / (dv_row[i] - dv_row[i-1]);
    return out_row[rows-1];
  endfunction

  // ---- clamp and read --------------------------------------------------------
  real held   = 0.0;
  bit  loaded = 1'b0;

  task automatic update();
    if (loaded) out = clamp ? clamp_v : lookup(col - held);
  endtask

  initial begin
    string path;
    int    fd;
    typical();
    if ($value$plusargs("column=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "olacount_column: column file %s not found", path);
      clamp_v = value_of(fd, "clamp_v");
      read_table(fd);
      $fclose(fd);
    end
    loaded = 1'b1;
    update();
  end

  always @(negedge clamp) held = col;

  always @(col, clamp, held) update();

endmodule
