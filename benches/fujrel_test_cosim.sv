// Test-mode logic in the analog benches
`timescale 1ns / 1ps

// pins is {tck, tdi, nrst, powered, fuse4, fuse3, fuse2, fuse1, fuse0} and controls is
// {test_en, trim4, trim3, trim2, trim1, trim0}, MSB first as the bench's d_cosim lists them.
module fujrel_test_cosim (
    input  logic [8:0] pins,
    output logic [5:0] controls
);

  logic       tck, tdi, nrst, powered;
  logic [4:0] fuses;
  logic       rst_n;
  int         start_flag;

  assign {tck, tdi, nrst, powered, fuses} = pins;

  // The logic takes no reset while its own supply is below its threshold (powered low), so it
  // keeps whatever state it holds and sees NRST fall only once the rail brings it up.
  assign rst_n = nrst | ~powered;

  fujrel_test logic_under_test (
      .tck      (tck),
      .tdi      (tdi),
      .rst_n    (rst_n),
      .trim_fuse(fuses),
      .test_en  (controls[5]),
      .trim     (controls[4:0])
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
  always @(fuses) $display("%t TRIM_FUSE %b", $realtime, fuses);
  always @(controls) $display("%t TEST_EN %b TRIM %b", $realtime, controls[5], controls[4:0]);

endmodule
