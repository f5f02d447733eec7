// Reset synchroniser: asserted at once, released on the second rising clock edge.
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,      // asynchronous
    output logic core_rst_n  // released on the clock
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= 1'b0;
      core_rst_n <= 1'b0;
    end else begin
      stage      <= 1'b1;
      core_rst_n <= stage;
    end
  end

endmodule
