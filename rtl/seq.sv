// seq: the phase sequencer of himmel-flip (architecture, section 5).
//
// One positive half period (pol = 1; the negative half mirrors it with SN, BN and ZCN):
//   IDLE (clock off): SP grounds PT_N, PKDET tracks V_H, VMTH tracks V_DIV.
//   HALF rises (T/4 after SYN): DCDC_EN rises with no clock (it gates an analog level).
//   While XFER is high and no transfer runs (a level, DR-5), the clock is requested and
//   ENERGIZE closes A for (EW + 1) clocks; on the same edge BOOST opens A and closes BP.
//   ZCD is armed once BP has been closed for two clocks and LX_P reads below 0; if LX_P
//   reads above 0 then, the current has ended already and BP opens (a missed arming, second
//   review case 3). Armed, the rising edge of ZCP clears BP at once, with no clock. BP also
//   ends after 16 clocks. BLANK then locks PKDET and ignores XFER for 64 clocks (16 us),
//   so that V_DIV settles before XFER is read again (DR-4).
//   PEAK (V_H turned down): FLIP0 opens SP and SN, FLIP closes A for (16 + FW) clocks,
//   CATCH closes BP (the flip's own current direction, DR-7) with the same ZCD rules, SYN
//   pulses for one clock, the count advances, PN picks the terminal to ground, BLANK.
//   A half period with DCDC_EN that saw no transfer ends in RESET instead of a flip: both
//   terminals grounded, C1, C2, C3 and the count cleared, start-up run again (second
//   review case 1).
// Reset: RST_N is taken through a two-stage synchroniser; the clock is requested while it is
// low. A reset that finds A closed passes through CATCH (B until zero current) before
// RESET grounds both terminals (DR-8). Both PT terminals stay grounded in RESET, and C1, C2,
// C3 are cleared (CLR).
// Refresh (architecture, section 4.1; DR-9): count is the number of SYNs since reset, mod 8.
// C1 charges while count = 1, C2 while count = 2; the comparator's reference is the other
// one. DCDC_EN is enabled from the first count of 2, so it first rises in half period 3.
// Clock: CLK_REQ is high from an event to the end of its blanking; the host clock runs only
// then. Every state that waits on the clock counts it in tmr.
// Flip-flops: 27 (state 4, tmr 6, count 3, pol, run_en, xfer_seen, arm, hit, 9 synchroniser).

module seq (
    input  logic       clk,       // host clock, 4 MHz, runs only while clk_req is high
    input  logic       rst_n,     // asynchronous reset pin, low active
    input  logic [2:0] ew,        // energize width: (ew + 1) clocks
    input  logic [3:0] fw,        // flip width: (16 + fw) clocks
    input  logic       peak,      // PKDET: V_H turned down (low while trk is high)
    input  logic       xfer,      // VMTH: V_DIV above the held V_m plus hysteresis
    input  logic       pn,        // PNCMP: PT_P above PT_N
    input  logic       zcp,       // ZCD: LX_P above 0 (low while zenp is low)
    input  logic       zcn,       // ZCD: LX_N above 0 (low while zenn is low)
    input  logic       half,      // HTGEN: the ramp met the held reference (T/4 after SYN)
    output logic       clk_req,   // to the host: run the clock
    output logic       sp,        // ground PT_N
    output logic       sn,        // ground PT_P
    output logic       a,         // flip and energize transmission gates
    output logic       bp,        // LX_P to 0 and LX_N to VS
    output logic       bn,        // LX_N to 0 and LX_P to VS
    output logic       zenp,      // arm the LX_P comparator
    output logic       zenn,      // arm the LX_N comparator
    output logic       trk,       // PKDET lock (tracker follows V_H both ways, PEAK held low)
    output logic       syn,       // one-clock pulse at the start of each half period
    output logic       ch1,       // HTGEN: refresh C1 in this half period
    output logic       ch2,       // HTGEN: refresh C2 in this half period
    output logic       ref2,      // HTGEN: the reference is C2 (else C1)
    output logic       clr,       // HTGEN: clear C1, C2 and C3
    output logic       dcdc_en    // the half-duty-cycle signal; also VMTH's hold
);

  typedef enum logic [3:0] {
    RESET    = 4'd0,
    BLANK    = 4'd1,
    IDLE     = 4'd2,
    ENERGIZE = 4'd3,
    BOOST    = 4'd4,
    FLIP0    = 4'd5,
    FLIP     = 4'd6,
    CATCH    = 4'd7,
    SYNC     = 4'd8
  } state_t;

  localparam logic [5:0] BLANK_CLOCKS = 6'd63;  // 64 clocks = 16 us at 4 MHz
  localparam logic [5:0] RESET_CLOCKS = 6'd15;  // terminals grounded at least 16 clocks
  localparam logic [5:0] B_TIMEOUT    = 6'd15;  // B ends after 16 clocks
  localparam logic [5:0] ARM_CLOCK    = 6'd2;   // ZCD armed or B ended on the third edge

  state_t     state;
  logic [5:0] tmr;
  logic [2:0] count;
  logic       pol, run_en, xfer_seen, arm, hit;
  logic       rst_m, rst_s, peak_m, peak_s, xfer_m, xfer_s, zc_m, zc_s, pn_s;

  wire zc     = pol ? zcp : zcn;                    // the comparator of the active B side
  wire b_on   = (state == BOOST) || (state == CATCH);
  wire a_on   = (state == ENERGIZE) || (state == FLIP);
  wire floats = (state == FLIP0) || (state == FLIP) || (state == CATCH) || (state == SYNC);

  // Synchronisers. They run only while the clock runs; every event is followed by at least
  // 64 clocks of BLANK, which flushes them before the clock stops.
  always_ff @(posedge clk) begin
    rst_m  <= rst_n;   rst_s  <= rst_m;
    peak_m <= peak;    peak_s <= peak_m;
    xfer_m <= xfer;    xfer_s <= xfer_m;
    zc_m   <= zc;      zc_s   <= zc_m;
    pn_s   <= pn;      // read in SYNC only, two clocks after the flip ended
  end

  // The end of B with no clock: armed, the rising edge of the active comparator.
  always_ff @(posedge zc or negedge arm) begin
    if (!arm) hit <= 1'b0;
    else      hit <= 1'b1;
  end

  always_ff @(posedge clk) begin
    if (state == IDLE) tmr <= 6'd0;
    else               tmr <= tmr + 6'd1;
    case (state)
      RESET: begin
        tmr       <= (tmr == RESET_CLOCKS) ? RESET_CLOCKS : tmr + 6'd1;
        count     <= 3'd0;
        run_en    <= 1'b0;
        xfer_seen <= 1'b0;
        arm       <= 1'b0;
        pol       <= 1'b1;                         // release with PT_N grounded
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
      ENERGIZE: begin
        if (!rst_s || tmr[2:0] == ew) begin
          state <= BOOST;
          tmr   <= 6'd0;
        end
      end
      BOOST, CATCH: begin
        if (tmr == ARM_CLOCK) arm <= !zc_s;        // LX read below 0: armed; above: no current
        if ((tmr == ARM_CLOCK && zc_s) || hit || tmr == B_TIMEOUT) begin
          arm   <= 1'b0;
          if (state == CATCH) state <= SYNC;
          else                state <= BLANK;
          tmr   <= 6'd0;
        end
      end
      FLIP0: begin
        if (rst_s) state <= FLIP;
        else       state <= RESET;
        tmr   <= 6'd0;
      end
      FLIP: begin
        if (!rst_s || tmr[4:0] == {1'b0, fw} + 5'd15) begin
          state <= CATCH;
          tmr   <= 6'd0;
        end
      end
      SYNC: begin
        count     <= count + 3'd1;
        xfer_seen <= 1'b0;
        pol       <= pn_s;
        if (count == 3'd1) run_en <= 1'b1;         // the count becomes 2: C1 holds a whole half period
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
  assign dcdc_en = half && run_en && (state == IDLE || state == ENERGIZE || state == BOOST || state == BLANK);
  assign clk_req = !rst_n || (state != IDLE) || peak || (xfer && dcdc_en) || peak_s || xfer_s;

endmodule
