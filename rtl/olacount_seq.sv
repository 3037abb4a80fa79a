// ---------------------------------------------------------------------------
// olacount_seq.sv    frame sequencer and row read of one array column
// ---------------------------------------------------------------------------
// The sequencer runs at 100 MHz. A 10 ns step puts the core's 1 us reset wait
// at 100 cycles and the column's 0.6 us signal phase at 60, and closes with room
// at the slow corner on sky130hd. Gate edges finer than 10 ns come from the
// delay line after GATE.
//
// reset_n is synchronous and active low. The timing registers are read live
// through the frame, so a write to them from START until the frame ends is
// dropped.
`timescale 1ns/1ps

module olacount_seq #(
  localparam int ROWS_MAX = 64
) (
  input  logic                clock,
  input  logic                reset_n,

  input  logic                reg_write,
  input  logic [2:0]          reg_address,
  input  logic [9:0]          reg_data,

  output logic [ROWS_MAX-1:0] rst,
  output logic                gate,
  output logic [ROWS_MAX-1:0] sel,
  output logic                clamp,
  output logic                sample,
  output logic                busy
);

  // ---- addresses and floors -----------------------------------------------
  localparam logic [2:0] ADDRESS_CONTROL = 3'd0;
  localparam logic [2:0] ADDRESS_RESET   = 3'd1;
  localparam logic [2:0] ADDRESS_WAIT    = 3'd2;
  localparam logic [2:0] ADDRESS_WINDOWS = 3'd3;
  localparam logic [2:0] ADDRESS_GATE    = 3'd4;
  localparam logic [2:0] ADDRESS_PERIOD  = 3'd5;
  localparam logic [2:0] ADDRESS_SELECT  = 3'd6;
  localparam logic [2:0] ADDRESS_ROWS    = 3'd7;

  // The core needs 1 us after RST falls before GATE opens. The column needs
  // 0.6 us of signal phase: on the first row after the windows COL rises from
  // ground, the clamped amplifier leaves its range, and its input comes back
  // within 0.02 mV only after about 0.6 us (2.5 mV at 0.4 us, ff_hot). Both
  // floors hold whatever the registers say.
  localparam logic [9:0] WAIT_LEAST   = 10'd100;
  localparam logic [9:0] SELECT_LEAST = 10'd60;

  localparam int         ROW_BITS     = $clog2(ROWS_MAX);

  // ---- row read phases ----------------------------------------------------
  // Lengths less one. The clamp is released 50 ns before the read reset, so
  // the amplifier's C1 keeps the signal level and not the reset's edge.
  localparam logic [9:0] HOLD_LAST    = 10'd4;
  localparam logic [9:0] CLEAR_LAST   = 10'd19;
  localparam logic [9:0] SETTLE_LAST  = 10'd49;
  localparam logic [9:0] GAP_LAST     = 10'd4;

  // ---- registers ----------------------------------------------------------
  // Each length is kept as its last count (the length less one), so that a
  // phase loads the timer without arithmetic. One decrement on the bus
  // serves every register.
  logic                start;
  logic                repeat_frames;
  logic [9:0]          reset_last;
  logic [9:0]          wait_last;
  logic [7:0]          window_count;
  logic [9:0]          open_last;
  logic [9:0]          period_last;
  logic [9:0]          select_last;
  logic [ROW_BITS-1:0] rows_last;
  logic [9:0]          data_last;
  logic                timing_open;

  assign data_last = (reg_data == 10'd0) ? 10'd0 : reg_data - 10'd1;

  always_ff @(posedge clock) begin
    start <= 1'b0;
    if (!reset_n) begin
      repeat_frames <= 1'b0;
      reset_last    <= 10'd99;
      wait_last     <= WAIT_LEAST - 10'd1;
      window_count  <= 8'd1;
      open_last     <= 10'd0;
      period_last   <= 10'd9;
      select_last   <= 10'd59;
      rows_last     <= ROW_BITS'(ROWS_MAX - 1);
    end else if (reg_write && (reg_address == ADDRESS_CONTROL || timing_open)) begin
      case (reg_address)
        ADDRESS_CONTROL: begin
          start         <= reg_data[0];
          repeat_frames <= reg_data[1];
        end
        ADDRESS_RESET:   reset_last   <= data_last;
        ADDRESS_WAIT:    wait_last    <= (reg_data < WAIT_LEAST) ? WAIT_LEAST - 10'd1 : data_last;
        ADDRESS_WINDOWS: window_count <= reg_data[7:0];
        ADDRESS_GATE:    open_last    <= data_last;
        ADDRESS_PERIOD:  period_last  <= data_last;
        ADDRESS_SELECT:  select_last  <= (reg_data < SELECT_LEAST) ? SELECT_LEAST - 10'd1 : data_last;
        ADDRESS_ROWS:    rows_last    <= (reg_data > 10'(ROWS_MAX)) ? ROW_BITS'(ROWS_MAX - 1)
                                                                    : data_last[ROW_BITS-1:0];
        default: ;
      endcase
    end
  end

  // ---- low time between windows -------------------------------------------
  // GATE stays low for at least one cycle. The carry of period plus the
  // complement of the width says whether the period exceeds the width, and
  // the sum is then the low time less one.
  logic [10:0] shut_sum;
  logic [9:0]  shut_last;

  assign shut_sum  = {1'b0, period_last} + {1'b0, ~open_last};
  assign shut_last = shut_sum[10] ? shut_sum[9:0] : 10'd0;

  // ---- frame state --------------------------------------------------------
  typedef enum logic [3:0] {
    IDLE, RESET, WAIT, OPEN, SHUT, SIGNAL, HOLD, CLEAR, SETTLE, GAP
  } state_t;

  state_t              state;
  logic [9:0]          timer;
  logic [7:0]          windows_left;
  logic [ROW_BITS-1:0] row;
  logic                timer_done;

  assign timer_done  = (timer == 10'd0);
  assign timing_open = (state == IDLE) && !start;

  always_ff @(posedge clock) begin
    if (!reset_n) begin
      state        <= IDLE;
      timer        <= 10'd0;
      windows_left <= 8'd0;
      row          <= '0;
    end else begin
      if (!timer_done) timer <= timer - 10'd1;

      case (state)
        IDLE:
          if (start) begin
            state <= RESET;
            timer <= reset_last;
          end

        RESET: begin
          row <= '0;
          if (timer_done) begin
            state <= WAIT;
            timer <= wait_last;
          end
        end

        WAIT:
          if (timer_done) begin
            windows_left <= window_count;
            if (window_count == 8'd0) begin
              state <= SIGNAL;
              timer <= select_last;
            end else begin
              state <= OPEN;
              timer <= open_last;
            end
          end

        OPEN:
          if (timer_done) begin
            state <= SHUT;
            timer <= shut_last;
          end

        SHUT:
          if (timer_done) begin
            windows_left <= windows_left - 8'd1;
            if (windows_left == 8'd1) begin
              state <= SIGNAL;
              timer <= select_last;
            end else begin
              state <= OPEN;
              timer <= open_last;
            end
          end

        // row read
        SIGNAL:
          if (timer_done) begin
            state <= HOLD;
            timer <= HOLD_LAST;
          end

        HOLD:
          if (timer_done) begin
            state <= CLEAR;
            timer <= CLEAR_LAST;
          end

        CLEAR:
          if (timer_done) begin
            state <= SETTLE;
            timer <= SETTLE_LAST;
          end

        SETTLE:
          if (timer_done) begin
            state <= GAP;
            timer <= GAP_LAST;
          end

        GAP:
          if (timer_done) begin
            if (row != rows_last) begin
              state <= SIGNAL;
              timer <= select_last;
              row   <= row + 1'b1;
            end else if (repeat_frames) begin
              state <= RESET;
              timer <= reset_last;
            end else begin
              state <= IDLE;
            end
          end

        default:
          state <= IDLE;
      endcase
    end
  end

  // ---- pixel and column drives --------------------------------------------
  // Every output is a flop one cycle behind the state, so the rows see no
  // decode glitch and every edge keeps its cycle count. The pixels rest in
  // reset and the column amplifier rests clamped between frames.
  logic [ROWS_MAX-1:0] row_line;
  logic                selecting;
  logic                whole_reset;

  assign row_line    = ROWS_MAX'(1) << row;
  assign selecting   = (state == SIGNAL) || (state == HOLD) || (state == CLEAR) || (state == SETTLE);
  assign whole_reset = (state == IDLE) || (state == RESET);

  always_ff @(posedge clock) begin
    if (!reset_n) begin
      rst    <= '1;
      gate   <= 1'b0;
      sel    <= '0;
      clamp  <= 1'b1;
      sample <= 1'b0;
      busy   <= 1'b0;
    end else begin
      rst    <= whole_reset ? '1 : (state == CLEAR) ? row_line : '0;
      gate   <= (state == OPEN);
      sel    <= selecting ? row_line : '0;
      clamp  <= !((state == HOLD) || (state == CLEAR) || (state == SETTLE) || (state == GAP));
      sample <= (state == SETTLE) && timer_done;
      busy   <= (state != IDLE);
    end
  end

endmodule
