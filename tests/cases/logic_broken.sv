// Broken module for the compile test

module logic_broken (input logic a, output logic y);
  assign y = a
endmodule
