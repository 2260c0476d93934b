module miyupulse_cal (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       ring_div,
  input  logic [2:0] div_state,
  output logic [4:0] code,
  output logic       ring_en,
  output logic       ring_clear,
  output logic       tx_en,
  output logic       cal_done
);

  `include "cal_table.svh"

  typedef enum logic [2:0] {
    CLEAR,
    WINDOW,
    DECIDE,
    SETTLE,
    DONE
  } phase_t;

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic       run_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign run_n = reset_pipe[1];

  // ring divider count
  logic [5:0] ring_count;
  logic [8:0] ring_cycles;

  always_ff @(negedge ring_div or posedge ring_clear) begin
    if (ring_clear) ring_count <= '0;
    else            ring_count <= ring_count + 6'd1;
  end

  // ring_count and div_state are sampled one full cycle after ring_en falls,
  // when the ring has stopped, so they are static and need no synchroniser
  assign ring_cycles = {ring_count, div_state};

  // search
  phase_t     phase;
  logic [3:0] window_count;
  logic [4:0] probe;

  always_ff @(posedge clk_ref or negedge run_n) begin
    if (!run_n) begin
      phase        <= CLEAR;
      window_count <= '0;
      probe        <= 5'b10000;
      code         <= 5'b10000;
      ring_en      <= 1'b0;
      ring_clear   <= 1'b1;
      tx_en        <= 1'b0;
      cal_done     <= 1'b0;
    end else begin
      case (phase)
        CLEAR: begin
          phase      <= WINDOW;
          ring_clear <= 1'b0;
          ring_en    <= 1'b1;
        end

        WINDOW: begin
          window_count <= window_count + 4'd1;
          if (window_count == 4'd15) begin
            phase   <= DECIDE;
            ring_en <= 1'b0;
          end
        end

        DECIDE: begin
          if (ring_cycles > threshold(code)) code <= (code & ~probe) | (probe >> 1);
          else                      code <= code | (probe >> 1);
          probe      <= probe >> 1;
          ring_clear <= 1'b1;
          if (probe[0]) phase <= SETTLE;
          else          phase <= CLEAR;
        end

        // the final code reaches the delay cells before pulses are let out
        SETTLE: begin
          phase    <= DONE;
          tx_en    <= 1'b1;
          cal_done <= 1'b1;
        end

        default: phase <= DONE;
      endcase
    end
  end

endmodule
