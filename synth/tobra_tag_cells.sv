// Kit cells behind the sequencer's clock gates, enable buffers, launch flop and reset latches, read by synthesis in place of their RTL.

module tobra_tag_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule

module tobra_tag_buffer #(
  parameter int Drive = 1
) (
  input  logic a,
  output logic y
);

  generate
    if (Drive >= 8)      begin : strength8 sg13g2_buf_8 stage (.A(a), .X(y)); end
    else if (Drive >= 4) begin : strength4 sg13g2_buf_4 stage (.A(a), .X(y)); end
    else if (Drive >= 2) begin : strength2 sg13g2_buf_2 stage (.A(a), .X(y)); end
    else                 begin : strength1 sg13g2_buf_1 stage (.A(a), .X(y)); end
  endgenerate

endmodule

module tobra_tag_flop #(
  parameter int Drive = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  generate
    if (Drive >= 2) begin : strength2 sg13g2_dfrbpq_2 stage (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(q)); end
    else            begin : strength1 sg13g2_dfrbpq_1 stage (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(q)); end
  endgenerate

endmodule

module tobra_tag_reset_latch (
  input  logic rst_n,
  input  logic gate,
  input  logic d,
  output logic q_n
);

  sg13g2_dlhr_1 latch (.RESET_B(rst_n), .GATE(gate), .D(d), .Q(), .Q_N(q_n));

endmodule
