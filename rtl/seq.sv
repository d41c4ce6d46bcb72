// =============================================================================
// seq.sv   phase sequencer of himmel-flip
// =============================================================================

// -----------------------------------------------------------------------------
// States
// -----------------------------------------------------------------------------

package seq_states;

// Codes by hand: every transition of normal operation changes one bit, so no
// decoded output (a, clr, syn, trk) can glitch through a third state's code.
// Bit 3 is low in ENERGIZE and BOOST alone, and resets hit everywhere else.
typedef enum logic [3:0] {
  RESET    = 4'b1111,
  BLANK    = 4'b1101,
  IDLE     = 4'b1100,
  ENERGIZE = 4'b0100,
  BOOST    = 4'b0101,
  FLIP0    = 4'b1110,
  FLIP     = 4'b1010,
  SETTLE   = 4'b1011,
  SYNC     = 4'b1001
} state_t;

endpackage

module seq (
    input  logic       clk,       // host clock, 4 MHz, runs only while clk_req is high
    input  logic       rst_n,
    input  logic       por_n,     // VDD good, asynchronous, low resets every flop
    input  logic [2:0] ew,        // energize width, (ew + 1) clocks
    input  logic [3:0] fw,        // flip width, (16 + fw) clocks
    input  logic       peak,      // PKDET, low while trk is high
    input  logic       xfer,      // VMTH
    input  logic       pn,        // PNCMP, PT_P above PT_N
    input  logic       zcp,       // ZCD, LX_P above 0 (low while zenp is low)
    input  logic       zcn,       // ZCD, LX_N above 0 (low while zenn is low)
    input  logic       half,      // HTGEN
    output logic       clk_req,
    output logic       sp,        // ground PT_N
    output logic       sn,        // ground PT_P
    output logic       a,         // flip and energize gates
    output logic       bp,        // LX_P to 0, LX_N to VS
    output logic       bn,        // LX_N to 0, LX_P to VS
    output logic       zenp,
    output logic       zenn,
    output logic       trk,       // PKDET lock
    output logic       syn,
    output logic       ch1,
    output logic       ch2,
    output logic       ref2,
    output logic       clr,
    output logic       dcdc_en,
    output logic       keep       // PKDET: the tracker's arming step turned over at transfers
);

  import seq_states::*;

  localparam logic [5:0] BLANK_CLOCKS  = 6'd63;  // 16 us
  localparam logic [5:0] RESET_CLOCKS  = 6'd15;
  localparam logic [5:0] B_TIMEOUT     = 6'd15;
  localparam logic [5:0] SETTLE_CLOCKS = 6'd11;  // PN read 3 us after A opens

  (* fsm_encoding = "none" *) state_t state;
  logic [5:0] tmr;
  logic [2:0] count;
  logic       pol, run_en, xfer_seen, arm, hit, armed;
  logic       rst_m, rst_s, peak_m, peak_s, xfer_m, xfer_s, hit_m, hit_s, pn_s;

  wire zc          = pol ? zcp : zcn;
  wire zc_armed    = zc && arm;
  wire a_on        = (state == ENERGIZE) || (state == FLIP);
  wire b_on        = (state == BOOST);
  wire floats      = (state == FLIP0) || (state == FLIP) || (state == SETTLE) || (state == SYNC);
  wire armed_clear = trk || !por_n;
  wire hit_clear   = state[3] || !por_n;

  // ---------------------------------------------------------------------------
  // Clock-free flops
  // ---------------------------------------------------------------------------

  // PEAK rises at every release of the lock and falls once the tracker has
  // taken up V_H; only a PEAK after that fall counts. After the first release
  // of a half period the tracker's step holds PEAK high until V_H has risen by
  // the arming margin, so a V_H that only falls never flips and never wakes the
  // clock. After a transfer's lock (KEEP high) the step is turned over and PEAK
  // falls as soon as the tracker settles, however little V_H climbs.
  always_ff @(negedge peak or posedge armed_clear) begin
    if (armed_clear) armed <= 1'b0;
    else             armed <= 1'b1;
  end

  // End of B on the comparator once armed, a ZCD already high at the arming
  // included. The reset ends a clock before arm can rise. Released by arm
  // itself, it would end one gate ahead of the clock edge, inside the flop's
  // recovery time.
  always_ff @(posedge zc_armed or posedge hit_clear) begin
    if (hit_clear) hit <= 1'b0;
    else           hit <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  // Every event ends in at least 64 clocks of BLANK with trk high, which
  // flushes these before the clock stops.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      rst_m  <= 1'b0;  rst_s  <= 1'b0;
      peak_m <= 1'b0;  peak_s <= 1'b0;
      xfer_m <= 1'b0;  xfer_s <= 1'b0;
      hit_m  <= 1'b0;  hit_s  <= 1'b0;
      pn_s   <= 1'b0;
    end else begin
      rst_m  <= rst_n;          rst_s  <= rst_m;
      peak_m <= peak && armed;  peak_s <= peak_m;
      xfer_m <= xfer;           xfer_s <= xfer_m;
      hit_m  <= hit;            hit_s  <= hit_m;
      pn_s   <= pn;
    end
  end

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------

  // POR_N resets at once and with no clock; RST_N acts only through its
  // synchroniser, so a flip under way still runs out its count. POR_N's
  // release is not synchronised: in RESET these flops reload their reset
  // values and tmr counts up from 0, so a flop that misses the first edge
  // after the release costs at most one clock of RESET.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state     <= RESET;
      tmr       <= 6'd0;
      count     <= 3'd0;
      run_en    <= 1'b0;
      xfer_seen <= 1'b0;
      arm       <= 1'b0;
      pol       <= 1'b1;
    end else begin
      if (state == IDLE) tmr <= 6'd0;
      else               tmr <= tmr + 6'd1;

      case (state)
        RESET: begin
          tmr       <= (tmr == RESET_CLOCKS) ? RESET_CLOCKS : tmr + 6'd1;
          count     <= 3'd0;
          run_en    <= 1'b0;
          xfer_seen <= 1'b0;
          arm       <= 1'b0;
          pol       <= 1'b1;
          if (rst_s && tmr == RESET_CLOCKS) begin
            state <= BLANK;
            tmr   <= 6'd0;
          end
        end

        BLANK: begin
          if (!rst_s) begin
            state <= RESET;
            tmr   <= 6'd0;
          end else if (tmr == BLANK_CLOCKS) begin
            state <= IDLE;
          end
        end

        IDLE: begin
          if (!rst_s) begin
            state <= RESET;
          end else if (peak_s) begin
            if (run_en && !xfer_seen) state <= RESET;
            else                       state <= FLIP0;
          end else if (xfer_s && dcdc_en) begin
            state     <= ENERGIZE;
            xfer_seen <= 1'b1;
          end
        end

        // transfer
        ENERGIZE: begin
          if (!rst_s || tmr[2:0] == ew) begin
            state <= BOOST;
            tmr   <= 6'd0;
          end
        end

        // Armed from the first clock, 0.25 us after B closes, by which time the
        // ZCD's output has settled low. B itself opens on hit, clock-free.
        BOOST: begin
          arm <= 1'b1;
          if (hit_s || tmr == B_TIMEOUT) begin
            arm   <= 1'b0;
            state <= BLANK;
            tmr   <= 6'd0;
          end
        end

        // flip
        FLIP0: begin
          if (rst_s) state <= FLIP;
          else       state <= RESET;
          tmr <= 6'd0;
        end

        // A reset waits for the count, because A opening early leaves up to
        // 24 mA in L for the park to take.
        FLIP: begin
          if (tmr[4:0] == {1'b0, fw} + 5'd15) begin
            state <= SETTLE;
            tmr   <= 6'd0;
          end
        end

        // The count (and with it CH1, CH2, REF2) moves one clock before SYN
        // rises, so the generator's clear (SYN and CH1, SYN and CH2) never sees
        // SYN next to a select that is about to change.
        SETTLE: begin
          if (!rst_s) begin
            state <= RESET;
            tmr   <= 6'd0;
          end else if (tmr == SETTLE_CLOCKS) begin
            state <= SYNC;
            tmr   <= 6'd0;
          end else if (tmr == SETTLE_CLOCKS - 6'd1) begin
            count <= count + 3'd1;
          end
        end

        SYNC: begin
          xfer_seen <= 1'b0;
          pol       <= pn_s;
          if (count == 3'd2) run_en <= 1'b1;
          if (rst_s) state <= BLANK;
          else       state <= RESET;
          tmr   <= 6'd0;
        end

        default: begin
          state <= RESET;
          tmr   <= 6'd0;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  assign a       = a_on;
  assign bp      = b_on && pol && !hit;
  assign bn      = b_on && !pol && !hit;
  assign zenp    = b_on && pol && !hit;
  assign zenn    = b_on && !pol && !hit;
  assign sp      = (state == RESET) || (pol && !floats);
  assign sn      = (state == RESET) || (!pol && !floats);
  assign trk     = (state != IDLE);
  assign syn     = (state == SYNC);
  assign ch1     = (count == 3'd1);
  assign ch2     = (count == 3'd2);
  assign ref2    = (count != 3'd2);
  assign clr     = (state == RESET);
  assign keep    = xfer_seen;
  assign dcdc_en = half && run_en && (state == IDLE || state == ENERGIZE || state == BOOST || state == BLANK);
  assign clk_req = !rst_n || (state != IDLE) || (peak && armed) || (xfer && dcdc_en) || peak_s || xfer_s;

endmodule
