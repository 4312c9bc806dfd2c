`timescale 1ns / 1ps

// runs the sequencer on the frame's clock and prints every change of its outputs
module seq_phases #(
    parameter int COLUMNS = 4
);

  logic clk = 1'b0, rst_n = 1'b0, line = 1'b0;
  logic tok_d, tok_clk, busen_o, busen_e, inprst_o, inprst_e, rdrst_o, rdrst_e;
  logic rdsig_o, rdsig_e, bank, clamp, samp_ro, samp_so, samp_re, samp_se, ovalid;
  int lines = 2, period = 4000, stop = 7400;

  seq #(.COLUMNS(COLUMNS)) dut (.*);

  // 5 MHz, first rising edge at 100 ns
  always #100 clk = !clk;

  initial begin
    $timeformat(-9, 0, "", 0);
    void'($value$plusargs("lines=%d", lines));
    void'($value$plusargs("period=%d", period));
    void'($value$plusargs("stop=%d", stop));
    #250 rst_n = 1'b1;
    #200;
    repeat (lines) begin
      line = 1'b1;
      #400 line = 1'b0;
      #(period - 400);
    end
  end

  initial #(stop) $finish;

  always @(line, rst_n, tok_d, tok_clk, busen_o, busen_e, inprst_o, inprst_e, rdrst_o, rdrst_e, rdsig_o,
           rdsig_e, bank, clamp, samp_ro, samp_so, samp_re, samp_se, ovalid)
    $strobe("%t line=%b rst_n=%b tok_d=%b tok_clk=%b busen_o=%b busen_e=%b inprst_o=%b inprst_e=%b rdrst_o=%b rdrst_e=%b rdsig_o=%b rdsig_e=%b bank=%b clamp=%b samp_ro=%b samp_so=%b samp_re=%b samp_se=%b ovalid=%b",
            $time, line, rst_n, tok_d, tok_clk, busen_o, busen_e, inprst_o, inprst_e, rdrst_o, rdrst_e,
            rdsig_o, rdsig_e, bank, clamp, samp_ro, samp_so, samp_re, samp_se, ovalid);

endmodule
