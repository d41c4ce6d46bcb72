// Directed cases of the sequencer from the design review (second reading of the plan):
//   case 1: a half period with DCDC_EN but no transfer ends in RESET (both PT terminals
//           grounded, HTGEN cleared), then the start-up runs again;
//   case 3: LX already above 0 when the B phase arms (the current ended before the
//           synchroniser saw it): B ends on the arming clock, not at the 16-clock timeout;
//   the ordinary transfer: armed B ends on the comparator's rising edge, with no clock.
// Prints "CHECK <name> ok|FAIL <detail>" for each check and "N passed, N failed" at the end.
`timescale 1ns/1ps
module seq_cases;
  logic clk = 0, rst_n = 0, peak = 0, xfer = 0, pn = 1, zcp = 0, zcn = 0, half = 0;
  logic [2:0] ew = 3; logic [3:0] fw = 12;
  wire clk_req, sp, sn, a, bp, bn, zenp, zenn, trk, syn, ch1, ch2, ref2, clr, dcdc_en;
  seq dut (.*);
  int passed = 0, failed = 0;
  // 0: LX below 0 from 20 ns after B closes until zc_len later; 1: LX never below 0
  int zc_mode = 0; int zc_len = 1000;

  always #125 if (clk_req || clk) clk = !clk;   // the host clock runs only on request
  always @(posedge zenp) if (zc_mode == 0) begin zcp = 1; #20 zcp = 0; #(zc_len) zcp = 1; end
                         else zcp = 1;
  always @(negedge zenp) zcp = 0;
  always @(posedge zenn) if (zc_mode == 0) begin zcn = 1; #20 zcn = 0; #(zc_len) zcn = 1; end
                         else zcn = 1;
  always @(negedge zenn) zcn = 0;
  always @(posedge syn) begin half = 0; pn = !pn; end

  task automatic check(string name, bit ok, string detail);
    if (ok) begin passed++; $display("CHECK %s ok", name); end
    else begin failed++; $display("CHECK %s FAIL %s", name, detail); end
  endtask

  task automatic flip_at_peak();
    #100000 peak = 1; wait (trk); peak = 0;
    wait (syn); wait (!trk);
  endtask

  realtime t0, t1;
  initial begin
    #3000 rst_n = 1;
    wait (!trk);
    check("reset_grounds_then_releases", sp && !sn && !clr, $sformatf("sp=%b sn=%b clr=%b", sp, sn, clr));
    flip_at_peak();                                   // flip 1
    flip_at_peak();                                   // flip 2
    check("first_dcdc_in_half_3", ch2 && !ref2, $sformatf("ch1=%b ch2=%b ref2=%b", ch1, ch2, ref2));
    // ordinary transfer: B ends on the comparator's edge, 1.02 us after it closed
    #100000 half = 1; #100;
    check("dcdc_en_follows_half", dcdc_en, "dcdc_en low with half high in half period 3");
    xfer = 1; wait (a); xfer = 0;
    wait (bn || bp); t0 = $realtime; wait (!bn && !bp); t1 = $realtime;
    check("b_ends_on_zero_current", t1 - t0 > 1000 && t1 - t0 < 1100, $sformatf("B lasted %0.1f ns", t1 - t0));
    wait (!trk);
    // case 3: the current has ended before arming: B ends on the arming clock (3rd edge)
    zc_mode = 1;
    xfer = 1; wait (a); xfer = 0;
    wait (bn || bp); t0 = $realtime; wait (!bn && !bp); t1 = $realtime;
    check("missed_arming_ends_b_early", t1 - t0 < 1000, $sformatf("B lasted %0.1f ns (timeout is 4000)", t1 - t0));
    zc_mode = 0;
    wait (!trk);
    flip_at_peak();                                   // flip 3, after transfers
    check("flip_after_transfer", !clr && (sp != sn), $sformatf("sp=%b sn=%b clr=%b", sp, sn, clr));
    // case 1: a half period with DCDC_EN and no transfer: PEAK leads to RESET, not a flip
    #100000 half = 1;
    #100000 peak = 1; wait (trk); peak = 0;
    #1000;
    check("no_transfer_half_resets", clr && sp && sn && !a, $sformatf("clr=%b sp=%b sn=%b a=%b", clr, sp, sn, a));
    wait (!trk);
    check("restart_clears_count", !ch1 && !ch2 && ref2 && !dcdc_en, $sformatf("ch1=%b ch2=%b ref2=%b en=%b", ch1, ch2, ref2, dcdc_en));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
  initial begin #20ms $display("CHECK timeout FAIL the bench did not finish"); $display("%0d passed, %0d failed", passed, failed + 1); $finish; end
endmodule
