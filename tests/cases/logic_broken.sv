// Fujrel test-mode logic with a syntax error
module fujrel_test (input logic tck, output logic test_en)
  assign test_en = tck;
endmodule
