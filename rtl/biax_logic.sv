`timescale 1ns / 1ps

module biax_logic (
    input  logic clk,
    input  logic dout,
    input  logic rail_ok,
    input  logic test_en,
    input  logic scan_en,
    input  logic scan_in,
    output logic scan_out,
    output logic inj_p,
    output logic inj_n
);

  localparam int WarmUpBits = 16;

  logic gated_clk;
  logic reset_request_n;

  // clock gate
  // the kit's integrated gate latches test_en while clk is low, so no clock
  // pulse is ever cut short; the strong gate keeps the tree's latency inside the
  // injector's launch budget at the slow corner
  sky130_fd_sc_hd__dlclkp_4 clock_gate (
      .CLK (clk),
      .GATE(test_en),
      .GCLK(gated_clk)
  );

  // reset synchronisers, one for each clock edge
  // asserted at once from either input, released on the second edge
  logic [1:0] rise_sync;
  logic [1:0] fall_sync;
  logic       rise_reset_n;
  logic       fall_reset_n;

  assign reset_request_n = test_en & rail_ok;

  always_ff @(posedge gated_clk or negedge reset_request_n) begin
    if (!reset_request_n) rise_sync <= 2'b00;
    else rise_sync <= {rise_sync[0], 1'b1};
  end

  always_ff @(negedge gated_clk or negedge reset_request_n) begin
    if (!reset_request_n) fall_sync <= 2'b00;
    else fall_sync <= {fall_sync[0], 1'b1};
  end

  assign rise_reset_n = rise_sync[1];
  assign fall_reset_n = fall_sync[1];

  // prbs-7 generator, x^7 + x^6 + 1
  // launched on the rising edge, so the injected step has most of a period to
  // settle before the next sampling edge even behind the slow corner's clock tree
  // the register holds the sequence inverted, so the all-ones seed is a reset to zero
  logic [6:0] generator_n;
  logic       generator_bit;

  assign generator_bit = generator_n[6] ^ generator_n[5];

  always_ff @(posedge gated_clk or negedge rise_reset_n) begin
    if (!rise_reset_n) begin
      generator_n <= 7'd0;
      inj_p       <= 1'b0;
      inj_n       <= 1'b0;
    end else begin
      generator_n <= {generator_n[5:0], ~generator_bit};
      inj_p       <= generator_bit;
      inj_n       <= ~generator_bit;
    end
  end

  // dout capture, on the rising edge after each decision's own
  // dout changes only once the next decision resolves, so the flow pads this
  // path for hold behind the tree's latency; the register has no reset, because
  // only the faster cell without one fits the half period into the check, and
  // it is clocked from the gate's opening, long before the check leaves reset
  logic sampled;

  always_ff @(posedge gated_clk) sampled <= dout;

  // self-synchronising check, on the falling edge
  // the check is split over registers because one falling-to-falling cycle holds
  // about three gates at the slow corner; all_zero resets low because the
  // warm-up masks it anyway
  logic       captured;
  logic [6:0] history;
  logic       predicted;
  logic       all_zero;
  logic [$clog2(WarmUpBits)-1:0] warm_up;
  logic       warm;
  logic       mismatch;
  logic       checking;

  always_ff @(negedge gated_clk or negedge fall_reset_n) begin
    if (!fall_reset_n) begin
      captured  <= 1'b0;
      history   <= 7'd0;
      predicted <= 1'b0;
      all_zero  <= 1'b0;
      warm_up   <= '0;
      warm      <= 1'b0;
      mismatch  <= 1'b0;
      checking  <= 1'b0;
    end else begin
      captured  <= sampled;
      history   <= {history[5:0], captured};
      predicted <= history[5] ^ history[4];
      all_zero  <= (history[5:0] == 6'd0) && !captured;
      if (!warm) warm_up <= warm_up + 1'b1;
      warm      <= warm || (warm_up == WarmUpBits - 1);
      // a check register of seven zeros never occurs in prbs-7, so a stuck dout counts
      mismatch  <= warm && ((captured != predicted) || all_zero);
      checking  <= warm;
    end
  end

  // saturating error counter
  // the low nibble's carry is looked ahead one cycle, and a count past 255 sets
  // a flag that reads as 255
  logic [7:0] errors;
  logic       low_full;
  logic       saturated;

  always_ff @(negedge gated_clk or negedge fall_reset_n) begin
    if (!fall_reset_n) begin
      errors    <= 8'd0;
      low_full  <= 1'b0;
      saturated <= 1'b0;
    end else if (mismatch) begin
      errors[3:0] <= errors[3:0] + 4'd1;
      if (low_full) errors[7:4] <= errors[7:4] + 4'd1;
      low_full  <= (errors[3:0] == 4'd14);
      saturated <= saturated || (low_full && errors[7:4] == 4'd15);
    end
  end

  // saturating count of the checks made, built as the error counter is
  logic [7:0] checks;
  logic       checks_low_full;
  logic       checks_saturated;

  always_ff @(negedge gated_clk or negedge fall_reset_n) begin
    if (!fall_reset_n) begin
      checks           <= 8'd0;
      checks_low_full  <= 1'b0;
      checks_saturated <= 1'b0;
    end else if (checking) begin
      checks[3:0] <= checks[3:0] + 4'd1;
      if (checks_low_full) checks[7:4] <= checks[7:4] + 4'd1;
      checks_low_full  <= (checks[3:0] == 4'd14);
      checks_saturated <= checks_saturated || (checks_low_full && checks[7:4] == 4'd15);
    end
  end

  // scan read-out
  // copies of the error count and then the check count shift out, so the counters
  // themselves carry no scan multiplexer; scan_in follows them out of the chain
  logic [15:0] scan_chain;

  always_ff @(negedge gated_clk or negedge fall_reset_n) begin
    if (!fall_reset_n) scan_chain <= 16'd0;
    else if (scan_en) scan_chain <= {scan_chain[14:0], scan_in};
    else scan_chain <= {errors | {8{saturated}}, checks | {8{checks_saturated}}};
  end

  assign scan_out = scan_chain[15];

endmodule
