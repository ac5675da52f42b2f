`timescale 1ns / 1ps

// stands in for the receiver around the logic: each rising edge decides the
// injected difference, or a fixed level for a stuck or idle amplifier
module loopback_tb;

  logic clk = 0;
  logic dout = 0;
  logic rail_ok = 0;
  logic test_en = 0;
  logic scan_en = 0;
  logic scan_in = 0;
  logic scan_out, inj_p, inj_n;
  int   stuck;
  int   idle;
  int   checks;
  int   count;

  biax_logic dut (.*);

  always #2 clk = ~clk;

  always @(posedge clk) begin
    if (stuck >= 0) dout <= stuck[0];
    else if (inj_p == inj_n) dout <= idle[0];
    else dout <= inj_p;
  end

  initial begin
    if (!$value$plusargs("stuck=%d", stuck)) stuck = -1;
    if (!$value$plusargs("idle=%d", idle)) idle = 0;
    if (!$value$plusargs("checks=%d", checks)) checks = 127;

    #10 test_en = 1;
    #13 rail_ok = 1;
    repeat (2 + 16 + checks) @(negedge clk);
    #1 scan_en = 1;
    count = 0;
    repeat (8) begin
      @(posedge clk);
      count = 2 * count + scan_out;
    end
    $display("errors = %0d", count);
    $display("unknown = %0d", (^{scan_out, inj_p, inj_n}) === 1'bx);
    $finish;
  end

endmodule
