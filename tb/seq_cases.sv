// =============================================================================
// seq_cases.sv   directed cases of the phase sequencer
// =============================================================================
// Each check prints "CHECK name ok" or "CHECK name FAIL detail"; the last line
// is "N passed, N failed".
`timescale 1ns/1ps
module seq_cases;
  logic clk = 0, rst_n = 0, peak = 0, xfer = 0, pn = 1, zcp = 0, zcn = 0, half = 0;
  logic por_n, host_on = 0;
  logic [2:0] ew = 3; logic [3:0] fw = 12;
  wire clk_req, sp, sn, a, bp, bn, zenp, zenn, trk, syn, ch1, ch2, ref2, clr, dcdc_en, keep;
  seq dut (.*);
  int passed = 0, failed = 0;

  // ---------------------------------------------------------------------------
  // Host and analog blocks
  // ---------------------------------------------------------------------------

  always #125 if ((clk_req && host_on) || clk) clk = !clk;

  int clk_edges = 0;
  always @(posedge clk) clk_edges++;

  // PKDET: held low while locked, high after the release until armed; with
  // KEEP high (after a transfer) the tracker's step is turned over and PEAK
  // falls 2 us after the release, as soon as the tracker has settled
  always @(posedge trk) peak = 0;
  always @(negedge trk) begin
    #50 peak = 1;
    if (keep) #2000 peak = 0;
  end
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

  // Power-up with the clock stopped: a state code and a spread of the other
  // flops are deposited, then POR_N falls and every output and flop must take
  // its reset value with no clock edge. hit and armed are deposited high only
  // where their own clears are low, as the clears are levels in silicon.
  task power_up_from(string name, logic [3:0] code);
    int edges;
    edges = clk_edges;
    por_n = 1; half = 1; #100;
    force dut.pol = 0;       #1 release dut.pol;
    force dut.count = 2;     #1 release dut.count;
    force dut.tmr = 37;      #1 release dut.tmr;
    force dut.run_en = 1;    #1 release dut.run_en;
    force dut.xfer_seen = 1; #1 release dut.xfer_seen;
    force dut.arm = 1;       #1 release dut.arm;
    force dut.rst_s = 1;     #1 release dut.rst_s;
    force dut.peak_s = 1;    #1 release dut.peak_s;
    force dut.hit_s = 1;     #1 release dut.hit_s;
    force dut.state = seq_states::state_t'(code);  #1 release dut.state;
    force dut.hit = !code[3] && code != 4'b0100 && code != 4'b0101;  #1 release dut.hit;
    force dut.armed = (code == 4'b1100);                            #1 release dut.armed;
    #100 por_n = 0; #1;
    check({"power_up_from_", name},
          !a && !bp && !bn && !zenp && !zenn && sp && sn && clr && trk && !syn && !ch1 && !ch2 && ref2 && !dcdc_en
          && dut.state == 4'b1111 && dut.tmr == 0 && dut.count == 0 && dut.pol && !dut.run_en && !dut.xfer_seen
          && !dut.arm && !dut.hit && !dut.armed && !dut.rst_s && !dut.peak_s && !dut.hit_s && clk_edges == edges,
          $sformatf({"a=%b bp=%b bn=%b zenp=%b zenn=%b sp=%b sn=%b clr=%b trk=%b syn=%b ch=%b%b ref2=%b en=%b ",
                     "state=%b tmr=%0d count=%0d pol=%b hit=%b armed=%b clock edges %0d"},
                    a, bp, bn, zenp, zenn, sp, sn, clr, trk, syn, ch1, ch2, ref2, dcdc_en, dut.state, dut.tmr, dut.count,
                    dut.pol, dut.hit, dut.armed, clk_edges - edges));
    #100;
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
    por_n = 0;
    power_up_from("reset", 4'b1111);
    power_up_from("blank", 4'b1101);
    power_up_from("idle", 4'b1100);
    power_up_from("energize", 4'b0100);
    power_up_from("boost", 4'b0101);
    power_up_from("flip0", 4'b1110);
    power_up_from("flip", 4'b1010);
    power_up_from("settle", 4'b1011);
    power_up_from("sync", 4'b1001);
    power_up_from("unused_0111", 4'b0111);
    half = 0; #1100 zcp = 0; zcn = 0;

    // VDD good, then the host's reset
    #1000 por_n = 1; host_on = 1;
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

    // EW 0: after each transfer PEAK arms again as soon as the tracker has
    // settled, however little V_H climbs, and the crest flips once
    ew = 0; f0 = flip_count;
    #20000 arm(); #20000 half = 1;
    repeat (3) begin #20000 transfer(1000, t1); end
    check("keep_high_over_transfers", keep && !peak, $sformatf("keep=%b peak=%b", keep, peak));
    #20000 crest();
    wait (syn); wait (!trk); #100;
    check("ew0_transfers_keep_arming", flip_count == f0 + 1 && !keep, $sformatf("flips=%0d keep=%b", flip_count - f0, keep));

    // the last transfer just before the crest: PEAK falls as the tracker
    // settles after the lock, and its next rise, 3 us after the release, flips
    f0 = flip_count;
    #20000 arm(); #20000 half = 1;
    transfer(1000, t1);
    #3000 crest();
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

    // VDD lost 3.5 us into a flip: A opens at once, with no clock
    #50000 arm(); #50000 crest();
    wait (a); #3500 por_n = 0; #1;
    check("por_mid_flip_opens_a_at_once", !a && clr && sp && sn, $sformatf("a=%b clr=%b sp=%b sn=%b", a, clr, sp, sn));
    #2000 por_n = 1;
    wait (!trk); #1;
    check("restart_after_por", !clr && sp != sn && !ch1 && !ch2 && ref2,
          $sformatf("clr=%b sp=%b sn=%b ch1=%b ch2=%b", clr, sp, sn, ch1, ch2));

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
