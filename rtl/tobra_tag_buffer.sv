// Drive stage on a core enable net, mapped to a kit buffer of its strength.

module tobra_tag_buffer #(
  parameter int Drive = 1
) (
  input  logic a,
  output logic y
);

  assign y = a;

endmodule
