// Latch-based clock gate for the register banks of the sequencer.

module tobra_tag_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  // The latch is transparent while clk is low, so an enable that changes
  // after the rising edge cannot cut or stretch the high phase.
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
