// tobrel_ctrl: conversion controller of the Tobrel temperature sensor, 1.2 V core domain.
//
// Sequence (doc/blocks.md, README "How a conversion works"):
//   OFF    PD high (or reset): analog off (a_on = 0), no analog clock, codes kept, READY = 0.
//   WAKE   PD low: analog on; wait until bias_ok has been high for 64 full cycles. The wait
//          counter is held at zero while bias_ok is low, so a late VDDA still gets 64 cycles
//          of settling after the bias starts. OSR is latched when WAKE ends.
//   SETTLE core k selected, a_rst = 1 for 16 cycles (mux, followers and integrator settle).
//   CONV   a_run = 1 for N = 2048 >> OSR cycles; the bit is counted at each of the N rising
//          edges after the one that raised a_run (R1..RN), and a_run falls at RN. The analog
//          clock generator retimes a_run, a_rst and a_sel to the falling edge, so exactly the
//          N counted bits are the N bits applied in N complete integrate phases (R4).
//   After core 2 all three codes update at once, VALID pulses for one cycle, READY = 1, and
//   the round repeats while PD stays low.
// Aborts (no VALID, READY cleared): PD high -> OFF; bias_ok low during a round -> WAKE with
// the analog kept on, so the bias that must raise bias_ok again is running (R8); an OSR
// change -> the round restarts with the new OSR (R10).
// The power-down request leaves as its complement a_on: an up-shifter whose input is low, as it
// is with VDD absent, reads power-down in the VDDA domain (R9).
// PD, OSR and bias_ok are asynchronous and pass two-flop synchronisers. The bit is not
// synchronised: it is latched in the analog domain half a cycle before the rising edge that
// samples it.

`timescale 1ns / 1ps

module tobrel_ctrl (
    input  logic        clk,        // 1 MHz conversion clock
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        pd,         // power-down request, active high
    input  logic [1:0]  osr,        // conversion length 2048 >> osr
    input  logic        dsm_bit,    // modulator bit, down-shifted from VDDA
    input  logic        bias_ok,    // bias running, down-shifted from VDDA
    output logic        a_on,       // analog on (complement of power-down)
    output logic        a_clk,      // gated conversion clock to the analog side
    output logic [2:0]  a_sel,      // one-hot core select
    output logic        a_rst,      // integrator reset and settle
    output logic        a_run,      // integrate and count
    output logic [11:0] code0,      // count of ones of core 0's last conversion
    output logic [11:0] code1,
    output logic [11:0] code2,
    output logic        valid,      // one-cycle pulse: all three codes updated
    output logic        ready       // a full set of codes since wake-up
);

  localparam logic [2:0] S_OFF = 3'd0, S_WAKE = 3'd1, S_SETTLE = 3'd2, S_CONV = 3'd3;
  localparam int WAKE_CYCLES = 64;
  localparam int SETTLE_CYCLES = 16;

  // Two-flop synchronisers. PD resets to 1: the analog stays off until PD is seen low.
  logic [1:0] pd_q, ok_q;
  logic [1:0] osr_q0, osr_q1;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_q   <= 2'b11;
      ok_q   <= 2'b00;
      osr_q0 <= 2'b00;
      osr_q1 <= 2'b00;
    end else begin
      pd_q   <= {pd_q[0], pd};
      ok_q   <= {ok_q[0], bias_ok};
      osr_q0 <= osr;
      osr_q1 <= osr_q0;
    end
  end
  wire pd_s = pd_q[1];
  wire ok_s = ok_q[1];
  wire [1:0] osr_s = osr_q1;

  logic [2:0]  state;
  logic [6:0]  wait_cnt;   // WAKE: cycles with bias_ok high
  logic [3:0]  settle_cnt; // SETTLE: cycles of reset
  logic [10:0] n_cnt;      // CONV: bits counted so far, 0 .. N-1
  logic [11:0] ones;       // CONV: ones among them
  logic [1:0]  core;       // core being converted, 0 .. 2
  logic [1:0]  osr_l;      // OSR latched for the round
  logic [11:0] hold0, hold1; // codes of cores 0 and 1 of the round under way

  // Last count index of a conversion: N - 1 with N = 2048 >> osr_l.
  wire [10:0] n_last = 11'(12'd2048 >> osr_l) - 11'd1;
  wire [11:0] ones_next = ones + {11'd0, dsm_bit};
  wire in_round = (state == S_SETTLE) || (state == S_CONV);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_OFF;
      wait_cnt   <= '0;
      settle_cnt <= '0;
      n_cnt      <= '0;
      ones       <= '0;
      core       <= '0;
      osr_l      <= '0;
      hold0      <= '0;
      hold1      <= '0;
      code0      <= '0;
      code1      <= '0;
      code2      <= '0;
      valid      <= 1'b0;
      ready      <= 1'b0;
      a_on       <= 1'b0;
      a_sel      <= '0;
      a_rst      <= 1'b0;
      a_run      <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (pd_s) begin
        // Power-down: everything analog off, codes kept.
        state <= S_OFF;
        ready <= 1'b0;
        a_on  <= 1'b0;
        a_sel <= '0;
        a_rst <= 1'b0;
        a_run <= 1'b0;
        wait_cnt <= '0;
      end else if (in_round && !ok_s) begin
        // Bias lost during a round: abort, keep the analog on and wait again (R8).
        state <= S_WAKE;
        ready <= 1'b0;
        a_sel <= '0;
        a_rst <= 1'b0;
        a_run <= 1'b0;
        wait_cnt <= '0;
      end else if (in_round && osr_s != osr_l) begin
        // OSR changed mid-round: abort and restart the round with the new length (R10).
        state      <= S_SETTLE;
        ready      <= 1'b0;
        osr_l      <= osr_s;
        core       <= 2'd0;
        settle_cnt <= '0;
        a_sel      <= 3'b001;
        a_rst      <= 1'b1;
        a_run      <= 1'b0;
      end else begin
        case (state)
          S_OFF: begin
            state    <= S_WAKE;
            a_on     <= 1'b1;
            wait_cnt <= '0;
          end
          S_WAKE: begin
            a_on <= 1'b1;
            if (!ok_s) begin
              wait_cnt <= '0;
            end else if (wait_cnt == 7'(WAKE_CYCLES - 1)) begin
              state      <= S_SETTLE;
              osr_l      <= osr_s;
              core       <= 2'd0;
              settle_cnt <= '0;
              a_sel      <= 3'b001;
              a_rst      <= 1'b1;
            end else begin
              wait_cnt <= wait_cnt + 7'd1;
            end
          end
          S_SETTLE: begin
            if (settle_cnt == 4'(SETTLE_CYCLES - 1)) begin
              state <= S_CONV;
              a_rst <= 1'b0;
              a_run <= 1'b1;   // raised at R0; bits are counted at R1 .. RN
              n_cnt <= '0;
              ones  <= '0;
            end else begin
              settle_cnt <= settle_cnt + 4'd1;
            end
          end
          S_CONV: begin
            ones  <= ones_next;
            n_cnt <= n_cnt + 11'd1;
            if (n_cnt == n_last) begin
              a_run      <= 1'b0;  // falls at RN, after the Nth bit
              settle_cnt <= '0;
              case (core)
                2'd0: hold0 <= ones_next;
                2'd1: hold1 <= ones_next;
                default: ;
              endcase
              if (core == 2'd2) begin
                code0 <= hold0;
                code1 <= hold1;
                code2 <= ones_next;
                valid <= 1'b1;
                ready <= 1'b1;
                core  <= 2'd0;
                osr_l <= osr_s;     // the next round's length
                a_sel <= 3'b001;
              end else begin
                core  <= core + 2'd1;
                a_sel <= (core == 2'd0) ? 3'b010 : 3'b100;
              end
              state <= S_SETTLE;
              a_rst <= 1'b1;
            end
          end
          default: state <= S_OFF;
        endcase
      end
    end
  end

  // Analog clock: running only during a round, gated with an enable taken on the falling
  // edge so that no pulse is cut.
  logic clk_en;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) clk_en <= 1'b0;
    else        clk_en <= in_round;
  end
  assign a_clk = clk & clk_en;

endmodule
