// =============================================================================
// seq_cases.sv   directed cases of the phase sequencer
// =============================================================================
// Each check prints "CHECK name ok" or "CHECK name FAIL detail"; the last line
// is "N passed, N failed".
`timescale 1ns/1ps
module seq_cases;
  logic clk = 0, rst_n = 0, peak = 0, xfer = 0, pn = 1, zcp = 0, zcn = 0, half = 0;
  logic [2:0] ew = 3; logic [3:0] fw = 12;
  wire clk_req, sp, sn, a, bp, bn, zenp, zenn, trk, syn, ch1, ch2, ref2, clr, dcdc_en, keep;
  seq dut (.*);
  int passed = 0, failed = 0;

  // ---------------------------------------------------------------------------
  // Host and analog blocks
  // ---------------------------------------------------------------------------

  always #125 if (clk_req || clk) clk = !clk;

  // PKDET: held low while locked, high after the release until armed; with
  // KEEP high (after a transfer) the tracker takes no arming step and PEAK
  // stays low while V_H climbs
  always @(posedge trk) peak = 0;
  always @(negedge trk) if (!keep) #50 peak = 1;
  task automatic arm();   peak = 0; endtask
  task automatic crest(); peak = 1; endtask

  // ZCD: LX below 0 from 20 ns after B closes until zc_len later (zc_mode 0),
  // or never below 0 (zc_mode 1)
  int zc_mode = 0; int zc_len = 1000;
  always @(posedge zenp) if (zc_mode == 0) begin zcp = 1; #20 zcp = 0; #(zc_len) zcp = 1; end
                         else zcp = 1;
  always @(negedge zenp) zcp = 0;
  always @(posedge zenn) if (zc_mode == 0) begin zcn = 1; #20 zcn = 0; #(zc_len) zcn = 1; end
                         else zcn = 1;
  always @(negedge zenn) zcn = 0;

  // PNCMP decides 1.5 us after a flip's A opens
  realtime a_rise, a_fall;
  always @(posedge a) a_rise = $realtime;
  always @(negedge a) begin
    a_fall = $realtime;
    if (a_fall - a_rise > 3000) fork #1500 pn = !pn; join_none
  end

  always @(posedge syn) half = 0;

  // the generator clears C1 on SYN and CH1 (C2 on SYN and CH2), so the selects
  // that SYN starts must already stand while SYN is high: their values from SYN's
  // rise must be those of the half period that follows it
  int select_moves_in_syn = 0;
  always @(posedge syn) begin
    logic c1, c2, r2;
    #1 c1 = ch1; c2 = ch2; r2 = ref2;
    wait (!syn); #300;
    if (!clr && (ch1 !== c1 || ch2 !== c2 || ref2 !== r2)) select_moves_in_syn++;
  end

  // event counters
  int b_count = 0, req_count = 0, flip_count = 0;
  always @(posedge bp or posedge bn) b_count++;
  always @(posedge clk_req) req_count++;
  always @(posedge syn) flip_count++;

  task automatic check(string name, bit ok, string detail);
    if (ok) begin passed++; $display("CHECK %s ok", name); end
    else begin failed++; $display("CHECK %s FAIL %s", name, detail); end
  endtask

  // one transfer with LX below 0 until the crossing, in ns after B closes
  task automatic transfer(int crossing, output realtime length);
    realtime closed;
    zc_len = crossing - 20;
    xfer = 1; wait (a); xfer = 0;
    wait (bn || bp); closed = $realtime; wait (!bn && !bp);
    length = $realtime - closed;
    wait (!trk);
  endtask

  task automatic b_ends_at(string name, int crossing);
    realtime length;
    transfer(crossing, length);
    check(name, length >= crossing && length < crossing + 50,
          $sformatf("B lasted %0.1f ns, current zero at %0d ns (timeout is 4000)", length, crossing));
  endtask

  task automatic flip_at_peak();
    #50000 arm();
    #50000 crest();
    wait (syn); wait (!trk);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int b0, r0, f0;
  realtime t0, t1, t_ground;
  initial begin
    #3000 rst_n = 1;
    wait (!trk);
    check("reset_grounds_then_releases", sp && !sn && !clr, $sformatf("sp=%b sn=%b clr=%b", sp, sn, clr));

    // unarmed PEAK: high from the release, no falling edge
    #1000 r0 = req_count; f0 = flip_count;
    #200000;
    check("unarmed_peak_no_flip", flip_count == f0 && !a && !trk, $sformatf("flips=%0d a=%b trk=%b", flip_count - f0, a, trk));
    check("unarmed_peak_no_clock", req_count == r0 && !clk_req, $sformatf("requests=%0d", req_count - r0));

    // flip 1: arm, then the crest
    b0 = b_count;
    arm(); #50000 crest();
    wait (a); wait (!a); #1;
    check("armed_peak_flips", a_fall - a_rise > 6990 && a_fall - a_rise < 7010, $sformatf("A closed %0.1f ns", a_fall - a_rise));
    wait (syn);
    xfer = 1;
    wait (!syn); #10;
    check("no_b_after_flip", b_count == b0 && !bp && !bn, $sformatf("B phases %0d", b_count - b0));
    check("pn_read_after_settle", !pn && sn && !sp, $sformatf("pn=%b sp=%b sn=%b", pn, sp, sn));

    // flip 2: XFER high through the blanking keeps the clock running after
    // the release; arming then must still wait for the crest
    wait (!trk); #2000;
    arm(); #5000;
    check("arming_under_clock_waits_for_crest", clk_req && !a && !trk, $sformatf("clk_req=%b a=%b trk=%b", clk_req, a, trk));
    xfer = 0; #50000 crest();
    wait (syn); wait (!trk);
    check("first_dcdc_in_half_3", ch2 && !ref2, $sformatf("ch1=%b ch2=%b ref2=%b", ch1, ch2, ref2));

    // ordinary transfer: B ends on the comparator's edge, 1.02 us after it closed
    #100000 half = 1; #100;
    check("dcdc_en_follows_half", dcdc_en, "dcdc_en low with half high in half period 3");
    xfer = 1; wait (a); xfer = 0;
    wait (bn || bp); t0 = $realtime; wait (!bn && !bp); t1 = $realtime;
    check("b_ends_on_zero_current", t1 - t0 > 1000 && t1 - t0 < 1100, $sformatf("B lasted %0.1f ns", t1 - t0));
    wait (!trk);

    // short B phases (low V_OC, high V_S), armed 250 ns after B closes
    b_ends_at("b_ends_on_zero_current_300ns", 300);
    b_ends_at("b_ends_on_zero_current_500ns", 500);
    b_ends_at("b_ends_on_zero_current_700ns", 700);

    // current zero before the arming clock: B opens at that clock
    transfer(150, t1);
    check("zero_current_before_arming_ends_b", t1 >= 249 && t1 < 300, $sformatf("B lasted %0.1f ns (armed at 250)", t1));
    zc_len = 1000;

    // LX never below 0, no current left: B opens at the arming clock
    zc_mode = 1;
    xfer = 1; wait (a); xfer = 0;
    wait (bn || bp); t0 = $realtime; wait (!bn && !bp); t1 = $realtime;
    check("missed_arming_ends_b_early", t1 - t0 >= 249 && t1 - t0 < 300, $sformatf("B lasted %0.1f ns (armed at 250)", t1 - t0));
    zc_mode = 0;
    wait (!trk);

    flip_at_peak();
    check("flip_after_transfer", !clr && (sp != sn), $sformatf("sp=%b sn=%b clr=%b", sp, sn, clr));

    // EW 0: the arming of the half period's first release holds over
    // transfers whose climb is under the margin, and the crest flips once
    ew = 0; f0 = flip_count;
    #20000 arm(); #20000 half = 1;
    repeat (3) begin #20000 transfer(1000, t1); end
    check("keep_holds_over_transfers", keep && !peak, $sformatf("keep=%b peak=%b", keep, peak));
    #20000 crest();
    wait (syn); wait (!trk); #100;
    check("ew0_transfers_keep_arming", flip_count == f0 + 1 && !keep, $sformatf("flips=%0d keep=%b", flip_count - f0, keep));

    // the last transfer just before the crest: PEAK right after its lock flips
    f0 = flip_count;
    #20000 arm(); #20000 half = 1;
    transfer(1000, t1);
    #100 crest();
    wait (syn); wait (!trk);
    check("crest_right_after_transfer_flips", flip_count == f0 + 1, $sformatf("flips=%0d", flip_count - f0));
    ew = 3;

    // DCDC_EN with no transfer: the armed PEAK resets instead of flipping
    #100000 half = 1;
    #50000 arm(); #50000 crest();
    wait (trk); #1000;
    check("no_transfer_half_resets", clr && sp && sn && !a, $sformatf("clr=%b sp=%b sn=%b a=%b", clr, sp, sn, a));
    wait (!trk);
    check("restart_clears_count", !ch1 && !ch2 && ref2 && !dcdc_en, $sformatf("ch1=%b ch2=%b ref2=%b en=%b", ch1, ch2, ref2, dcdc_en));

    // reset 3.5 us into a flip: the count runs out, A opens, then PT is grounded
    #50000 arm(); #50000 crest();
    wait (a); #3500 rst_n = 0;
    wait (!a); #1;
    check("reset_mid_flip_finishes_count", a_fall - a_rise > 6990 && a_fall - a_rise < 7010, $sformatf("A closed %0.1f ns", a_fall - a_rise));
    wait (clr); t_ground = $realtime; #1;
    check("reset_mid_flip_grounds_after_a", sp && sn && t_ground - a_fall > 200 && t_ground - a_fall < 600,
          $sformatf("PT grounded %0.1f ns after A opened", t_ground - a_fall));
    #2000 rst_n = 1;
    wait (!trk);

    check("selects_still_during_syn", select_moves_in_syn == 0,
          $sformatf("CH1, CH2 or REF2 differed %0d times between SYN and the half period after it", select_moves_in_syn));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #20ms;
    $display("CHECK timeout FAIL the bench did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end
endmodule
