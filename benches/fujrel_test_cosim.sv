// Test-mode logic in the analog benches
`timescale 1ns / 1ps

module fujrel_test_cosim (
    input  logic [3:0] pins,
    output logic [3:0] controls
);

  logic tck, tdi, nrst, powered;
  logic rst_n;
  int   start_flag;

  assign {tck, tdi, nrst, powered} = pins;

  // The logic takes no reset while its own supply is below its threshold (powered low), so it
  // keeps whatever state it holds and sees NRST fall only once the rail brings it up.
  assign rst_n = nrst | ~powered;

  // Blank fuses
  fujrel_test logic_under_test (
      .tck      (tck),
      .tdi      (tdi),
      .rst_n    (rst_n),
      .trim_fuse(3'b000),
      .test_en  (controls[3]),
      .trim     (controls[2:0])
  );

  // Set the test flag's power-up state from +test_flag=0 or +test_flag=1
  initial begin
    $timeformat(-6, 3, " us", 10);
    if ($value$plusargs("test_flag=%d", start_flag)) begin
      logic_under_test.test_en = start_flag[0];
      $display("%t test flag starts at %0d", $realtime, start_flag[0]);
    end
  end

  // Log what the logic sees and drives
  always @(powered) $display("%t supply %s", $realtime, powered ? "above threshold" : "below threshold");
  always @(rst_n) $display("%t rst_n %b (NRST %b)", $realtime, rst_n, nrst);
  always @(controls) $display("%t TEST_EN %b TRIM %b", $realtime, controls[3], controls[2:0]);

endmodule
