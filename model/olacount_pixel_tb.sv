// ----------------------------------------------------------------------------
// olacount_pixel_tb.sv    replays a stimulus on the pixel model
// ----------------------------------------------------------------------------
// +changes=FILE holds '<t_ns> <pin> <value>' lines in time order, pins
// 0 RST, 1 GATE, 2 SEL, 3 PHOTON, 4 read (COL, STORE and OUT written to
// +out=FILE), 5 CLAMP (high until the changes take it low).
`timescale 1ns/1ps

module olacount_pixel_tb;

  logic photon = 1'b0;
  logic gate   = 1'b0;
  logic rst    = 1'b0;
  logic sel    = 1'b0;
  logic clamp  = 1'b1;
  real  col;
  real  store;
  real  out;

  olacount_pixel  dut    (.photon, .gate, .rst, .sel, .col, .store);
  olacount_column column (.col, .clamp, .out);

  initial begin
    string in_path, out_path;
    int    fd_in, fd_out, pin, value, reads;
    real   t;

    if (!$value$plusargs("changes=%s", in_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "olacount_pixel_tb: needs +changes=FILE and +out=FILE");
    fd_in = $fopen(in_path, "r");
    if (fd_in == 0) $fatal(1, "olacount_pixel_tb: %s not found", in_path);
    fd_out = $fopen(out_path, "w");
    if (fd_out == 0) $fatal(1, "olacount_pixel_tb: cannot write %s", out_path);

    reads = 0;
    while ($fscanf(fd_in, "%f %d %d", t, pin, value) == 3) begin
      // times are whole ps, as is the precision
      if (t < $realtime - 0.0005) $fatal(1, "olacount_pixel_tb: change at %f ns out of order", t);
      if (t > $realtime) #(t - $realtime);
      case (pin)
        0: rst    = value[0];
        1: gate   = value[0];
        2: sel    = value[0];
        3: photon = value[0];
        4: begin
          $fdisplay(fd_out, "%.3f %.9f %.9f %.9f", t, col, store, out);
          reads++;
        end
        5: clamp  = value[0];
        default: $fatal(1, "olacount_pixel_tb: unknown pin %0d", pin);
      endcase
    end
    if (!$feof(fd_in)) $fatal(1, "olacount_pixel_tb: unreadable line after %f ns", t);
    $fclose(fd_in);
    $fclose(fd_out);
    $display("reads = %0d", reads);
    $display("packets = %0d", dut.packets);
    $finish;
  end

endmodule
