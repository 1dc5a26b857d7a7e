// Launch flop with an asynchronous clear, mapped to a kit flop of its strength.

module tobra_tag_flop #(
  parameter int Drive = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= 1'b0;
    else        q <= d;
  end

endmodule
