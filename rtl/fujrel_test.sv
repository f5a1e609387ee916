// Fujrel test-mode logic
`timescale 1ns / 1ps

module fujrel_test #(
    parameter logic [15:0] KEY = 16'hA5C3
) (
    input  logic       tck,
    input  logic       tdi,
    input  logic       rst_n,
    input  logic [4:0] trim_fuse,
    output logic       test_en,
    output logic [4:0] trim
);

  // Coarse code 4 with the fine bits clear
  localparam logic [4:0] MID_CODE = 5'b00100;

  logic [15:0] window;
  logic [15:0] window_next;
  logic [2:0]  count;
  logic        loading;
  logic [4:0]  code_bits;
  logic [4:0]  test_code;

  // Shift in LSB first, so the first bit ends in bit 0
  assign window_next = {tdi, window[15:1]};

  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      window    <= '0;
      test_en   <= 1'b0;
      loading   <= 1'b0;
      count     <= '0;
      code_bits <= '0;
      test_code <= MID_CODE;
    end else begin
      window <= window_next;

      // Enter on the key, or restart the code load when already in test mode
      if (window_next == KEY) begin
        test_en <= 1'b1;
        loading <= 1'b1;
        count   <= '0;
      end else if (test_en && window_next == ~KEY) begin
        test_en   <= 1'b0;
        loading   <= 1'b0;
        test_code <= MID_CODE;
      end else if (loading) begin
        // Collect five code bits LSB first, and apply them together
        code_bits <= {tdi, code_bits[4:1]};
        count     <= count + 3'd1;
        if (count == 3'd4) begin
          loading   <= 1'b0;
          test_code <= {tdi, code_bits[4:1]};
        end
      end
    end
  end

  // Blank fuses select coarse code 4 with no fine step
  assign trim = test_en ? test_code : trim_fuse ^ MID_CODE;

endmodule
