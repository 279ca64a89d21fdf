module ragwort_sequencer
  import ragwort_pkg::*;
(
  input  logic                  ref_clk,
  input  logic                  rst_ni,

  input  logic                  enable_i,
  input  logic                  standby_i,
  input  logic                  deep_i,
  input  logic                  recal_i,
  input  logic                  div_write_i,
  input  logic [4:0]            n_i,

  input  logic                  count_done_i,
  input  logic [CountWidth-1:0] count_i,
  output logic                  count_start_o,
  output logic                  count_settle_o,

  input  logic                  clean_i,
  input  logic                  late_run_i,
  output logic                  judge_o,
  output logic                  judge_clear_o,

  output state_e                state_o,
  output logic [2:0]            band_o,
  output logic [4:0]            code_o,
  output logic [4:0]            n_o,
  output logic                  osc_en_o,
  output logic                  cp_en_o,
  output logic                  preset_o,
  output logic                  dac_en_o,
  output logic                  dac_hold_o,
  output logic                  div_rst_o,
  output logic                  pfd_rst_o,
  output logic                  lock_o,
  output logic                  stale_o,
  output logic                  deep_o,
  output logic [Flags-1:0]      flag_set_o
);

  localparam logic [2:0] ResetBand = 3'd4;
  localparam logic [4:0] ResetCode = 5'd16;
  localparam logic [4:0] EndCode   = 5'd31;
  localparam logic [4:0] ResetN    = 5'd16;

  // preset cycles before the divider is released, less one
  localparam logic [4:0] CalibratedHold = 5'd7;
  localparam logic [4:0] DeepWakeHold   = 5'd23;
  localparam logic [4:0] HoldWakeLast   = 5'(HoldWakeHold - 1);

  localparam int unsigned RefreshBits = $clog2(RefreshPeriod);
  localparam logic [RefreshBits-1:0] RefreshLast  = RefreshBits'(RefreshPeriod - 1);
  localparam logic [RefreshBits-1:0] RefreshEntry = RefreshBits'(RefreshLead + RefreshWidth);
  localparam int unsigned LeadBits = $clog2(RefreshLead + 1);
  localparam logic [4:0] StoreCycles = 5'(StoreSettle);
  localparam logic [LeadBits-1:0] StringLead = LeadBits'(RefreshLead);

  localparam logic [7:0] CloseTimeout = 8'd255;
  localparam logic [7:0] JudgeFrom    = 8'd3;
  localparam logic [2:0] RefreshCounts = 3'd6;
  localparam logic [CountWidth-1:0] LossCount = 10'd2;
  // a fall of two counts, so one count of quantisation in each reading can't raise it
  localparam logic [CountWidth-1:0] DropCount = 10'd2;

  function automatic logic [CountWidth-1:0] distance(logic [CountWidth-1:0] count);
    return (count >= CountTarget) ? count - CountTarget : CountTarget - count;
  endfunction

  state_e                state_q, state_d;
  logic [2:0]            band_q, band_d;
  logic [4:0]            code_q, code_d;
  logic [4:0]            n_q, n_d;
  logic [2:0]            step_q, step_d;
  logic                  final_q, final_d;
  logic                  failed_q, failed_d;
  logic [CountWidth-1:0] below_count_q, below_count_d;
  logic                  below_valid_q, below_valid_d;
  logic [CountWidth-1:0] above_count_q, above_count_d;
  logic                  above_valid_q, above_valid_d;
  logic [2:0]            prev_band_q, prev_band_d;
  logic [4:0]            prev_code_q, prev_code_d;
  logic [CountWidth-1:0] prev_count_q, prev_count_d;
  logic                  prev_valid_q, prev_valid_d;
  logic [4:0]            saved_code_q, saved_code_d;
  logic                  up_q, up_d;
  logic [2:0]            counts_q, counts_d;
  logic                  stale_q, stale_d;
  logic                  deep_q, deep_d;
  logic [4:0]            hold_q, hold_d;
  logic                  released_q, released_d;
  logic [7:0]            timer_q, timer_d;
  logic                  timed_out_q, timed_out_d;
  logic                  lock_q, lock_d;
  logic                  div_rst_q, div_rst_d;
  logic [RefreshBits-1:0] refresh_q, refresh_d;
  logic [4:0]            store_q, store_d;
  logic [LeadBits-1:0]   string_q, string_d;

  logic                  fast, rises, falls, dropped, up, crossed;
  logic                  begin_calibration, restart, enter_refresh;
  logic                  refresh_on, refresh_drive, closed, parked, leaving, lead_wait;
  logic                  osc_en_d, cp_en_d, preset_d, dac_en_d, dac_hold_d, pfd_rst_d;
  logic [2:0]            band_bit, band_next;
  logic [4:0]            code_bit, code_next;

  assign band_bit = 3'b001 << step_q;
  assign code_bit = 5'b00001 << step_q;
  assign fast     = count_i > CountTarget;

  // the dac's refresh pulse in hold standby: string on, then the output path
  // closed, then the path open a cycle before the string turns off
  assign refresh_on    = store_q != '0 || refresh_q < RefreshLead + RefreshWidth + RefreshTrail;
  assign refresh_drive = store_q != '0
                         || ((refresh_q >= RefreshLead) && (refresh_q < RefreshLead + RefreshWidth));

  // A failed calibration or a CLOSE time-out parks the ring, pump and DAC as
  // deep standby does, until recal, a new N or enable.
  assign parked = (state_q == CalCode && failed_q) || (state_q == Close && timed_out_q);

  // analog enables of the state in force, taken by the falling-edge stage below
  assign closed  = (state_q == Locked) || (state_q == Close && released_q);
  assign leaving = !standby_i || !enable_i;

  always_comb begin
    osc_en_d   = 1'b1;
    cp_en_d    = closed;
    preset_d   = !closed;
    dac_en_d   = !closed;
    dac_hold_d = 1'b0;
    pfd_rst_d  = !closed;
    if (state_q == Reset) osc_en_d = 1'b0;
    if (state_q == Standby || parked) begin
      osc_en_d  = 1'b0;
      cp_en_d   = 1'b0;
      preset_d  = 1'b0;
      dac_en_d  = 1'b0;
      pfd_rst_d = 1'b1;
    end
    if (state_q == Standby && !deep_q) begin
      preset_d   = 1'b1;
      dac_en_d   = refresh_on || leaving;
      dac_hold_d = !refresh_drive;
    end
  end

  // cycles that the dac's string has been on, up to the lead
  assign string_d = !dac_en_d ? '0 : (string_q == StringLead) ? StringLead : string_q + 1'b1;

  // An exit from hold standby (a wake or a cleared enable) turns the string
  // on and keeps the output path open in STANDBY until the string has been on
  // for the lead, whatever the phase of the refresh schedule.
  assign lead_wait = (state_q == Standby) && !deep_q && leaving && (string_d != StringLead);

  // a count that falls as band or code rises means the divider dropped edges
  always_comb begin
    rises   = (band_q >= prev_band_q) && (code_q >= prev_code_q)
              && ({band_q, code_q} != {prev_band_q, prev_code_q});
    falls   = (band_q <= prev_band_q) && (code_q <= prev_code_q)
              && ({band_q, code_q} != {prev_band_q, prev_code_q});
    dropped = prev_valid_q && ((rises && (count_i + DropCount <= prev_count_q))
                               || (falls && (prev_count_q + DropCount <= count_i)));
  end

  always_comb begin
    state_d       = state_q;
    band_d        = band_q;
    code_d        = code_q;
    n_d           = n_q;
    step_d        = step_q;
    final_d       = final_q;
    failed_d      = failed_q;
    below_count_d = below_count_q;
    below_valid_d = below_valid_q;
    above_count_d = above_count_q;
    above_valid_d = above_valid_q;
    prev_band_d   = prev_band_q;
    prev_code_d   = prev_code_q;
    prev_count_d  = prev_count_q;
    prev_valid_d  = prev_valid_q;
    saved_code_d  = saved_code_q;
    up_d          = up_q;
    counts_d      = counts_q;
    stale_d       = stale_q;
    deep_d        = deep_q;
    hold_d        = hold_q;
    released_d    = released_q;
    timer_d       = timer_q;
    timed_out_d   = timed_out_q;
    lock_d        = lock_q;
    refresh_d     = refresh_q;
    store_d       = store_q;

    count_start_o     = 1'b0;
    count_settle_o    = 1'b1;
    judge_clear_o     = 1'b0;
    flag_set_o        = '0;
    begin_calibration = 1'b0;
    enter_refresh     = 1'b0;
    band_next         = band_q;
    code_next         = code_q;
    up                = up_q;
    crossed           = 1'b0;

    // every open-loop count
    if (count_done_i && (state_q == CalBand || state_q == CalCode || state_q == Refresh)) begin
      flag_set_o[FlagDroppedEdges] = dropped;
      prev_band_d  = band_q;
      prev_code_d  = code_q;
      prev_count_d = count_i;
      prev_valid_d = 1'b1;
    end

    unique case (state_q)
      Reset: begin
        if (enable_i) begin_calibration = 1'b1;
      end

      // band search at code 16, then the nearer of the two bands around the target
      CalBand: begin
        if (count_done_i) begin
          if (fast) begin
            band_next     = band_q & ~band_bit;
            above_count_d = count_i;
            above_valid_d = 1'b1;
          end else begin
            below_count_d = count_i;
            below_valid_d = 1'b1;
          end
          if (step_q != 3'd0) begin
            band_d = band_next | (band_bit >> 1);
            step_d = step_q - 3'd1;
          end else begin
            band_d = band_next;
            if (above_valid_d && below_valid_d
                && (distance(above_count_d) < distance(below_count_d))) begin
              band_d = band_next + 3'd1;
            end
            state_d       = CalCode;
            code_d        = ResetCode;
            step_d        = 3'd4;
            above_valid_d = 1'b0;
            below_valid_d = 1'b0;
          end
          count_start_o = 1'b1;
        end
      end

      // code search, then a final count of the code found
      CalCode: begin
        if (failed_q) begin
          // a failed tile can still be quieted, and recalibrates on the wake
          if (standby_i) begin
            state_d = Standby;
            stale_d = 1'b1;
          end
        end else if (count_done_i) begin
          if (!final_q) begin
            code_next = code_q;
            if (fast) begin
              code_next     = code_q & ~code_bit;
              above_count_d = count_i;
              above_valid_d = 1'b1;
            end
            if (step_q != 3'd0) begin
              code_d = code_next | (code_bit >> 1);
              step_d = step_q - 3'd1;
            end else begin
              code_d  = code_next;
              final_d = 1'b1;
            end
            count_start_o = 1'b1;
          end else begin
            final_d = 1'b0;
            if ((code_q == '0 && fast) || (code_q == EndCode && count_i < CountTarget)) begin
              failed_d                 = 1'b1;
              stale_d                  = 1'b1;
              flag_set_o[FlagCalFail] = 1'b1;
            end else begin
              // the last trial that read fast was the code above
              if (above_valid_q && (distance(above_count_q) < distance(count_i))) begin
                code_d = code_q + 5'd1;
              end
              state_d     = Close;
              stale_d     = 1'b0;
              hold_d      = CalibratedHold;
              released_d  = 1'b0;
              timer_d     = '0;
              timed_out_d = 1'b0;
            end
          end
        end
      end

      // divider released on a ref edge, the rest half a period later
      Close: begin
        if (!released_q) begin
          if (hold_q != '0) begin
            hold_d = hold_q - 5'd1;
          end else begin
            released_d = 1'b1;
            timer_d    = '0;
          end
        end else if (!timed_out_q) begin
          if (clean_i && standby_i) begin
            enter_refresh = 1'b1;
          end else if (clean_i) begin
            state_d        = Locked;
            lock_d         = 1'b1;
            count_start_o  = 1'b1;
            count_settle_o = 1'b0;
          end else if (timer_q == CloseTimeout) begin
            timed_out_d                   = 1'b1;
            stale_d                       = 1'b1;
            flag_set_o[FlagCloseTimeout] = 1'b1;
          end else begin
            timer_d = timer_q + 8'd1;
          end
        end else if (standby_i) begin
          state_d = Standby;
          stale_d = 1'b1;
        end
      end

      // back-to-back counts and phase watch
      Locked: begin
        if (standby_i) begin
          enter_refresh = 1'b1;
        end else begin
          if (count_done_i) begin
            count_start_o  = 1'b1;
            count_settle_o = 1'b0;
          end
          if (lock_q && ((count_done_i && distance(count_i) >= LossCount) || late_run_i)) begin
            flag_set_o[FlagLossOfLock] = 1'b1;
            lock_d                      = 1'b0;
            judge_clear_o               = 1'b1;
          end else if (!lock_q && clean_i) begin
            lock_d = 1'b1;
          end
        end
      end

      // one code step a count toward the target until the count crosses it
      Refresh: begin
        if (count_done_i) begin
          counts_d = counts_q + 3'd1;
          if (counts_q == '0) up = count_i < CountTarget;
          else                crossed = up_q ? (count_i >= CountTarget) : (count_i <= CountTarget);
          up_d = up;

          if (counts_q == '0 && count_i == CountTarget) begin
            state_d = Standby;
          end else if (crossed) begin
            if (distance(prev_count_q) <= distance(count_i)) code_d = prev_code_q;
            state_d = Standby;
          end else if (counts_q == RefreshCounts - 3'd1 || (up ? code_q == EndCode : code_q == '0)) begin
            stale_d = 1'b1;
            code_d  = saved_code_q;
            state_d = Standby;
          end else begin
            code_d        = up ? code_q + 5'd1 : code_q - 5'd1;
            count_start_o = 1'b1;
          end
        end
      end

      Standby: begin
        if (store_q != '0) store_d = store_q - 1'b1;
        else refresh_d = (refresh_q == RefreshLast) ? '0 : refresh_q + 1'b1;
        if (standby_i || lead_wait || !enable_i) begin
          // stays
        end else if (n_i != n_q || stale_q) begin
          begin_calibration = 1'b1;
        end else begin
          state_d     = Close;
          hold_d      = deep_q ? DeepWakeHold : HoldWakeLast;
          released_d  = 1'b0;
          timer_d     = '0;
          timed_out_d = 1'b0;
        end
      end

      default: state_d = Reset;
    endcase

    // lock stays low from here to the wake
    if (enter_refresh) begin
      state_d       = Refresh;
      lock_d        = 1'b0;
      counts_d      = '0;
      saved_code_d  = code_q;
      prev_valid_d  = 1'b0;
      count_start_o = 1'b1;
    end

    // restarts: recal in standby keeps the ring off, and the stale code recalibrates on the wake
    restart = recal_i && (state_q != Reset) && (state_q != Standby);
    if (recal_i && (state_q == Standby)) stale_d = 1'b1;
    if (div_write_i && (state_q == CalBand || state_q == CalCode || state_q == Close
                        || state_q == Locked || state_q == Refresh)) begin
      restart = 1'b1;
    end

    if (begin_calibration || restart) begin
      state_d        = CalBand;
      n_d            = n_i;
      band_d         = ResetBand;
      code_d         = ResetCode;
      step_d         = 3'd2;
      final_d        = 1'b0;
      failed_d       = 1'b0;
      above_valid_d  = 1'b0;
      below_valid_d  = 1'b0;
      prev_valid_d   = 1'b0;
      stale_d        = 1'b1;
      lock_d         = 1'b0;
      released_d     = 1'b0;
      timed_out_d    = 1'b0;
      count_start_o  = 1'b1;
      count_settle_o = 1'b1;
    end

    if (!enable_i && !lead_wait) begin
      state_d       = Reset;
      band_d        = ResetBand;
      code_d        = ResetCode;
      failed_d      = 1'b0;
      lock_d        = 1'b0;
      released_d    = 1'b0;
      count_start_o = 1'b0;
    end

    // a hold entry starts at the refresh pulse's trail, so the dac's output
    // path opens a cycle before its string turns off; from REFRESH the dac
    // first drives the stored code for StoreSettle cycles
    if (state_d == Standby && state_q != Standby) begin
      deep_d    = deep_i;
      refresh_d = RefreshEntry;
      store_d   = (state_q == Refresh) ? StoreCycles : '0;
    end
  end

  // the divider runs whenever the loop is open for a count or closed
  always_comb begin
    div_rst_d = 1'b1;
    unique case (state_d)
      CalBand, Refresh, Locked: div_rst_d = 1'b0;
      CalCode:                  div_rst_d = failed_d;
      Close:                    div_rst_d = !released_d || timed_out_d;
      default:                  div_rst_d = 1'b1;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Reset;
      band_q        <= ResetBand;
      code_q        <= ResetCode;
      n_q           <= ResetN;
      step_q        <= '0;
      final_q       <= 1'b0;
      failed_q      <= 1'b0;
      below_count_q <= '0;
      below_valid_q <= 1'b0;
      above_count_q <= '0;
      above_valid_q <= 1'b0;
      prev_band_q   <= '0;
      prev_code_q   <= '0;
      prev_count_q  <= '0;
      prev_valid_q  <= 1'b0;
      saved_code_q  <= ResetCode;
      up_q          <= 1'b0;
      counts_q      <= '0;
      stale_q       <= 1'b0;
      deep_q        <= 1'b0;
      hold_q        <= '0;
      released_q    <= 1'b0;
      timer_q       <= '0;
      timed_out_q   <= 1'b0;
      lock_q        <= 1'b0;
      div_rst_q     <= 1'b1;
      refresh_q     <= '0;
      store_q       <= '0;
      string_q      <= '0;
    end else begin
      state_q       <= state_d;
      band_q        <= band_d;
      code_q        <= code_d;
      n_q           <= n_d;
      step_q        <= step_d;
      final_q       <= final_d;
      failed_q      <= failed_d;
      below_count_q <= below_count_d;
      below_valid_q <= below_valid_d;
      above_count_q <= above_count_d;
      above_valid_q <= above_valid_d;
      prev_band_q   <= prev_band_d;
      prev_code_q   <= prev_code_d;
      prev_count_q  <= prev_count_d;
      prev_valid_q  <= prev_valid_d;
      saved_code_q  <= saved_code_d;
      up_q          <= up_d;
      counts_q      <= counts_d;
      stale_q       <= stale_d;
      deep_q        <= deep_d;
      hold_q        <= hold_d;
      released_q    <= released_d;
      timer_q       <= timer_d;
      timed_out_q   <= timed_out_d;
      lock_q        <= lock_d;
      div_rst_q     <= div_rst_d;
      refresh_q     <= refresh_d;
      store_q       <= store_d;
      string_q      <= string_d;
    end
  end

  // analog enables, retimed to the falling edge of ref
  logic osc_en_q, cp_en_q, preset_q, dac_en_q, dac_hold_q, pfd_rst_q;

  always_ff @(negedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      osc_en_q   <= 1'b0;
      cp_en_q    <= 1'b0;
      preset_q   <= 1'b1;
      dac_en_q   <= 1'b1;
      dac_hold_q <= 1'b0;
      pfd_rst_q  <= 1'b1;
    end else begin
      osc_en_q   <= osc_en_d;
      cp_en_q    <= cp_en_d;
      preset_q   <= preset_d;
      dac_en_q   <= dac_en_d;
      dac_hold_q <= dac_hold_d;
      pfd_rst_q  <= pfd_rst_d;
    end
  end

  assign judge_o    = (state_q == Locked)
                      || (state_q == Close && released_q && !timed_out_q && timer_q >= JudgeFrom);
  assign state_o    = state_q;
  assign band_o     = band_q;
  assign code_o     = code_q;
  assign n_o        = n_q;
  assign osc_en_o   = osc_en_q;
  assign cp_en_o    = cp_en_q;
  assign preset_o   = preset_q;
  assign dac_en_o   = dac_en_q;
  assign dac_hold_o = dac_hold_q;
  assign div_rst_o  = div_rst_q;
  assign pfd_rst_o  = pfd_rst_q;
  assign lock_o     = lock_q;
  assign stale_o    = stale_q;
  assign deep_o     = (state_q == Standby) && deep_q;

endmodule
