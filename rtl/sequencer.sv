// Enable sequencer: bias, settling, playing and stopping of the analog loop.
`timescale 1ns / 1ps

module sequencer #(
    parameter int N_BIAS   = 128,  // clocks of bias before hold_n rises
    parameter int N_SETTLE = 2     // frame strobes of idle code before ready rises
) (
    input  logic clk,
    input  logic rst_n,    // released on the clock
    input  logic en,       // asynchronous
    input  logic bottom,   // last clock of a frame
    output logic bias_en,
    output logic hold_n,
    output logic ready
);

  localparam int STOP_CLOCKS = 256;  // one frame from hold_n's fall to bias_en's
  localparam int CLOCK_BITS = $clog2(N_BIAS > STOP_CLOCKS ? N_BIAS : STOP_CLOCKS);
  localparam int FRAME_BITS = $clog2(N_SETTLE + 2);

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    SETTLE,
    RUN,
    STOP
  } state_t;

  state_t                  state;
  logic                    en_meta;
  logic                    en_sync;
  logic [CLOCK_BITS-1:0]   clocks;  // clocks in bias, and in stop once hold_n has fallen
  logic [FRAME_BITS-1:0]   frames;  // turning points passed in settle and in stop

  // ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // STATES
  // The outputs change with the state, in the same clock edge. In stop the
  // frame in progress ends, the next one is the idle frame, and hold_n falls
  // at the turning point that ends it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      clocks  <= '0;
      frames  <= '0;
      bias_en <= 1'b0;
      hold_n  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      case (state)
        OFF:
        if (en_sync) begin
          state   <= BIAS;
          clocks  <= '0;
          bias_en <= 1'b1;
        end

        BIAS:
        if (!en_sync) begin
          state   <= OFF;
          bias_en <= 1'b0;
        end else if (clocks == CLOCK_BITS'(N_BIAS - 1)) begin
          state  <= SETTLE;
          frames <= '0;
          hold_n <= 1'b1;
        end else begin
          clocks <= clocks + 1'b1;
        end

        SETTLE:
        if (!en_sync) begin
          state  <= STOP;
          frames <= '0;
        end else if (bottom) begin
          if (frames == FRAME_BITS'(N_SETTLE - 1)) begin
            state <= RUN;
            ready <= 1'b1;
          end else begin
            frames <= frames + 1'b1;
          end
        end

        RUN:
        if (!en_sync) begin
          state  <= STOP;
          frames <= '0;
          ready  <= 1'b0;
        end

        STOP:
        if (hold_n) begin
          if (bottom) begin
            if (frames == FRAME_BITS'(1)) begin
              clocks <= '0;
              hold_n <= 1'b0;
            end else begin
              frames <= frames + 1'b1;
            end
          end
        end else if (clocks == CLOCK_BITS'(STOP_CLOCKS - 1)) begin
          state   <= OFF;
          bias_en <= 1'b0;
        end else begin
          clocks <= clocks + 1'b1;
        end

        default: begin
          state   <= OFF;
          bias_en <= 1'b0;
          hold_n  <= 1'b0;
          ready   <= 1'b0;
        end
      endcase
    end
  end

endmodule
