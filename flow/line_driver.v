// DAC line driver for the decoder's synthesis script (techmap file, not RTL).
// Each DAC line is driven by one X4 inverter from the complement of its logic
// net: one stage of delay where a buffer takes two, and ABC folds the inner
// inversion into the gate that ends the logic.
module line_driver (input A, output Y);
  wire complement;
  assign complement = ~A;
  sg13g2_inv_4 drive (.A(complement), .Y(Y));
endmodule
