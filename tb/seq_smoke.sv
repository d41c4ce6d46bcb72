// A first behavioural run of the sequencer: reset, two start-up flips, then a half period
// with two transfers and a flip. Prints the trace; the self-checking bench comes later.
`timescale 1ns/1ps
module seq_smoke;
  logic clk = 0, rst_n = 0, peak = 0, xfer = 0, pn = 1, zcp = 0, zcn = 0, half = 0;
  logic [2:0] ew = 3; logic [3:0] fw = 12;
  wire clk_req, sp, sn, a, bp, bn, zenp, zenn, trk, syn, ch1, ch2, ref2, clr, dcdc_en;
  seq dut (.*);
  always #125 if (clk_req || clk) clk = !clk;   // host clock only on request
  // ZCD model: LX below 0 from 20 ns after B closes until 1000 ns later
  always @(posedge zenp) begin zcp = 1; #20 zcp = 0; #1000 zcp = 1; end
  always @(negedge zenp) zcp = 0;
  always @(posedge zenn) begin zcn = 1; #20 zcn = 0; #1000 zcn = 1; end
  always @(negedge zenn) zcn = 0;
  always @(posedge syn) begin half = 0; pn = !pn; end
  initial begin
    $monitor("%t st=%0d req=%b sp=%b sn=%b a=%b bp=%b bn=%b trk=%b syn=%b ch=%b%b ref2=%b clr=%b en=%b hit=%b", $time,
      dut.state, clk_req, sp, sn, a, bp, bn, trk, syn, ch1, ch2, ref2, clr, dcdc_en, dut.hit);
    #3000 rst_n = 1;
    #100000 peak = 1; wait (trk); peak = 0;          // flip 1
    #100000 peak = 1; wait (trk); peak = 0;          // flip 2
    #100000 half = 1; #100 xfer = 1; wait (a); xfer = 0;
    #30000 xfer = 1; wait (a); xfer = 0;
    #50000 peak = 1; wait (trk); peak = 0;
    #100000 $finish;
  end
endmodule
