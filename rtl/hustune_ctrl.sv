// Tuning controller of the hustune filter, which steps the capacitor code from the phase detector.
`timescale 1ns/1ps

module hustune_ctrl (
  input  logic       clk,        // 80 MHz
  input  logic       rst_n,
  input  logic       tune,
  input  logic       up,         // detector, filter leads
  input  logic       dn,         // detector, filter lags
  output logic [4:0] code,
  output logic       tone,
  output logic       reference,  // the tone three clk later (ref is a keyword)
  output logic       sel,
  output logic       pol,
  output logic       done
);

  localparam logic [4:0] CODE_RESET = 5'd16;
  localparam logic [4:0] CODE_MAX   = 5'd31;

  // TUNE SYNCHRONISER
  logic [1:0] tune_sync;
  logic       tune_last;
  logic       tune_s;
  logic       restart;

  assign tune_s  = tune_sync[1];
  assign restart = tune_s & ~tune_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tune_sync <= 2'b00;
      tune_last <= 1'b0;
    end else begin
      tune_sync <= {tune_sync[0], tune};
      tune_last <= tune_s;
    end

  // WINDOW COUNT AND DIVIDER
  // One count serves both, so the divider rises at clk 0 of every window.
  // A rise of tune restarts the count, and the window that follows probes the detector.
  // Until the detector has answered a probe, every second window probes again.
  logic [3:0] phase;       // clk index within the window
  logic [3:0] phase_next;
  logic [2:0] ref_phase;
  logic       boundary;
  logic       sel_next;
  logic       odd;         // window parity since the restart
  logic       odd_next;
  logic       probe;       // this window probes the detector and makes no count
  logic       probe_next;
  logic       probe_last;  // the previous window probed
  logic       probe_last_next;
  logic       proven;      // the detector answered a probe both ways since the restart
  logic       pol_next;
  logic       reference_next;
  logic       arm_next;
  logic       arm;
  logic       probe_arm_next;
  logic       probe_arm;

  assign phase_next = restart ? 4'd0 : phase + 4'd1;
  assign boundary   = phase_next == 4'd0;
  assign ref_phase  = phase_next[2:0] - 3'd3;

  always_comb begin
    if (restart)
      sel_next = 1'b1;
    else if (boundary)
      sel_next = tune_s;
    else
      sel_next = sel;

    if (restart) begin
      odd_next        = 1'b0;
      probe_next      = 1'b1;
      probe_last_next = 1'b0;
    end else if (boundary) begin
      odd_next        = ~odd;
      probe_next      = tune_s && odd && !proven;
      probe_last_next = probe;
    end else begin
      odd_next        = odd;
      probe_next      = probe;
      probe_last_next = probe_last;
    end

    // A probe raises pol at clk 13, while the filter output and the reference are both
    // high, and the next window keeps it, so the probe also sees the falling crossing.
    if (!sel_next)
      pol_next = 1'b0;
    else if (probe_next)
      pol_next = phase_next >= 4'd13;
    else
      pol_next = odd_next;

    // A probe raises the reference two clk before the rising crossing at clk 11 and
    // lowers it two clk after the falling crossing at clk 15, so the detector must answer
    // dn and then up. The shift is two clk because starts from 7 to 13 MHz leave up to
    // 13 ns of lag error at code 16, which one clk would not cover, and 25 ns still stays
    // inside the half period. No half period of the reference is shorter than 2 clk.
    if (!sel_next)
      reference_next = 1'b0;
    else if (probe_next)
      reference_next = (phase_next >= 4'd3 && phase_next <= 4'd5) || phase_next >= 4'd9;
    else if (probe && boundary)
      reference_next = 1'b1;
    else
      reference_next = ref_phase < 3'd4;

    // Arming ends at the start of clk 13 in a rising window, so that the capture
    // has passed both synchroniser stages when the count is taken in clk 14.
    if (!sel_next || probe_next)
      arm_next = 1'b0;
    else if (pol_next)
      arm_next = phase_next >= 4'd4 && phase_next <= 4'd8;
    else
      arm_next = phase_next >= 4'd8 && phase_next <= 4'd12;

    // probe arming for the early and the late reference
    if (!sel_next)
      probe_arm_next = 1'b0;
    else if (probe_next)
      probe_arm_next = (phase_next >= 4'd8 && phase_next <= 4'd10) || phase_next >= 4'd13;
    else
      probe_arm_next = probe_last_next && phase_next <= 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= 4'd0;
      sel        <= 1'b0;
      odd        <= 1'b0;
      probe      <= 1'b0;
      probe_last <= 1'b0;
      pol        <= 1'b0;
      tone       <= 1'b0;
      reference  <= 1'b0;
      arm        <= 1'b0;
      probe_arm  <= 1'b0;
    end else begin
      phase      <= phase_next;
      sel        <= sel_next;
      odd        <= odd_next;
      probe      <= probe_next;
      probe_last <= probe_last_next;
      pol        <= pol_next;
      tone       <= sel_next && !phase_next[2];
      reference  <= reference_next;
      arm        <= arm_next;
      probe_arm  <= probe_arm_next;
    end

  // PULSE CAPTURE
  logic up_capture;
  logic dn_capture;

  always_ff @(posedge up or negedge arm)
    if (!arm)
      up_capture <= 1'b0;
    else
      up_capture <= 1'b1;

  always_ff @(posedge dn or negedge arm)
    if (!arm)
      dn_capture <= 1'b0;
    else
      dn_capture <= 1'b1;

  // PROBE CAPTURE
  logic probe_up_capture;
  logic probe_dn_capture;

  always_ff @(posedge up or negedge probe_arm)
    if (!probe_arm)
      probe_up_capture <= 1'b0;
    else
      probe_up_capture <= 1'b1;

  always_ff @(posedge dn or negedge probe_arm)
    if (!probe_arm)
      probe_dn_capture <= 1'b0;
    else
      probe_dn_capture <= 1'b1;

  // DETECTOR SYNCHRONISERS
  logic [1:0] up_hit_sync;
  logic [1:0] dn_hit_sync;
  logic [1:0] up_level_sync;
  logic [1:0] dn_level_sync;
  logic [1:0] probe_up_sync;
  logic [1:0] probe_dn_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up_hit_sync   <= 2'b00;
      dn_hit_sync   <= 2'b00;
      up_level_sync <= 2'b00;
      dn_level_sync <= 2'b00;
      probe_up_sync <= 2'b00;
      probe_dn_sync <= 2'b00;
    end else begin
      up_hit_sync   <= {up_hit_sync[0], up_capture};
      dn_hit_sync   <= {dn_hit_sync[0], dn_capture};
      up_level_sync <= {up_level_sync[0], up};
      dn_level_sync <= {dn_level_sync[0], dn};
      probe_up_sync <= {probe_up_sync[0], probe_up_capture};
      probe_dn_sync <= {probe_dn_sync[0], probe_dn_capture};
    end

  // Captures are cleared when arming ends, so the window keeps what it saw until
  // the count. A rising window's capture arrives in clk 14 and is taken directly.
  logic up_seen;
  logic dn_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up_seen <= 1'b0;
      dn_seen <= 1'b0;
    end else if (boundary) begin
      up_seen <= 1'b0;
      dn_seen <= 1'b0;
    end else begin
      up_seen <= up_seen | up_hit_sync[1];
      dn_seen <= dn_seen | dn_hit_sync[1];
    end

  // PROBE RESULT
  // The early reference's capture arrives in clk 9 to 12, and the late one's from clk 13
  // to clk 3 of the next window. Each must show its own direction alone, so a silent,
  // stuck, one-sided, shorted or swapped detector never passes.
  logic probe_early;
  logic probe_late;
  logic probe_dn_seen;
  logic probe_up_seen;
  logic probe_wrong;

  assign probe_early = probe && phase >= 4'd9 && phase <= 4'd12;
  assign probe_late  = (probe && phase >= 4'd13) || (probe_last && phase <= 4'd3);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      probe_dn_seen <= 1'b0;
      probe_up_seen <= 1'b0;
      probe_wrong   <= 1'b0;
      proven        <= 1'b0;
    end else begin
      if (boundary && probe_next) begin
        probe_dn_seen <= 1'b0;
        probe_up_seen <= 1'b0;
        probe_wrong   <= 1'b0;
      end else if (probe_early) begin
        probe_dn_seen <= probe_dn_seen | probe_dn_sync[1];
        probe_wrong   <= probe_wrong | probe_up_sync[1];
      end else if (probe_late) begin
        probe_up_seen <= probe_up_seen | probe_up_sync[1];
        probe_wrong   <= probe_wrong | probe_dn_sync[1];
      end

      if (restart)
        proven <= 1'b0;
      else if (probe_last && phase == 4'd4)
        proven <= probe_dn_seen && probe_up_seen && !probe_wrong;
    end

  // LEVEL CHECK
  // A working detector has both outputs low between edges, in clk 8 of a rising
  // window and clk 4 of a falling one. A high level marks a stuck path.
  logic fault;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fault <= 1'b0;
    else if (phase == (pol ? 4'd4 : 4'd8))
      fault <= up_level_sync[1] | dn_level_sync[1];

  // COUNTER AND DONE
  logic decide;
  logic up_hit;
  logic dn_hit;
  logic quiet;     // the previous decided window made no count
  logic moved;     // a step was taken since the rise of tune
  logic last_up;   // direction of that step
  logic hold;      // direction reversed, code frozen
  logic kept;      // done was high at the rise of tune, and no step taken since
  logic asked;     // the previous decided window of a kept code asked for a step
  logic asked_up;  // direction of that request
  logic wait_one;  // a kept code's request not yet confirmed by the next window

  // A kept code steps only when two decided windows in a row, one on each crossing, ask
  // for the same step. A re-tune from a lag at the edge of the dead zone, where one
  // crossing reads just outside D and the other just inside, then keeps the code rather
  // than stepping it between frames; a lag that has moved beyond D on both crossings
  // still steps, one window later.
  assign wait_one = kept && !(asked && asked_up == up_hit);

  assign up_hit = up_seen | up_hit_sync[1];
  assign dn_hit = dn_seen | dn_hit_sync[1];
  assign decide = phase == 4'd14 && sel && tune_s && proven && !probe && !restart;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code     <= CODE_RESET;
      done     <= 1'b0;
      quiet    <= 1'b0;
      moved    <= 1'b0;
      last_up  <= 1'b0;
      hold     <= 1'b0;
      kept     <= 1'b0;
      asked    <= 1'b0;
      asked_up <= 1'b0;
    end else if (restart) begin
      // The code is kept, because a re-tune after warming may need to step back.
      done     <= 1'b0;
      quiet    <= 1'b0;
      moved    <= 1'b0;
      last_up  <= 1'b0;
      hold     <= 1'b0;
      kept     <= done;
      asked    <= 1'b0;
      asked_up <= 1'b0;
    end else if (decide) begin
      if (fault) begin
        done  <= 1'b0;
        quiet <= 1'b0;
        asked <= 1'b0;
      end else if (hold || up_hit == dn_hit || wait_one) begin
        // no step: a quiet window, a held code, or a kept code's first request
        if (quiet)
          done <= 1'b1;
        quiet    <= 1'b1;
        asked    <= kept && up_hit != dn_hit;
        asked_up <= up_hit;
      end else if (moved && up_hit != last_up) begin
        hold  <= 1'b1;
        done  <= 1'b1;
        quiet <= 1'b1;
      end else begin
        if (up_hit && code != CODE_MAX)
          code <= code + 5'd1;
        else if (dn_hit && code != 5'd0)
          code <= code - 5'd1;
        done    <= 1'b0;
        quiet   <= 1'b0;
        moved   <= 1'b1;
        last_up <= up_hit;
        kept    <= 1'b0;
        asked   <= 1'b0;
      end
    end

endmodule
