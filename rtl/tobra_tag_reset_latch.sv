// Transparent-high latch with an asynchronous clear and an inverted output, mapped to the kit's reset latch.

module tobra_tag_reset_latch (
  input  logic rst_n,
  input  logic gate,
  input  logic d,
  output logic q_n
);

  logic q;

  always_latch begin
    if (!rst_n)    q = 1'b0;
    else if (gate) q = d;
  end

  assign q_n = ~q;

endmodule
