// Transparent-high latch with an asynchronous clear, mapped to the kit's reset latch.

module tobra_tag_reset_latch (
  input  logic rst_n,
  input  logic gate,
  input  logic d,
  output logic q
);

  always_latch begin
    if (!rst_n)    q = 1'b0;
    else if (gate) q = d;
  end

endmodule
