// tobrel_ctrl: conversion controller of the Tobrel temperature sensor, 1.2 V core domain.
//
// The state and the counters move on the rising edge; a_run, a_rst, a_sel and the analog clock's
// enable leave from falling-edge registers, half a cycle before the rising edge that uses them, so
// the VDDA side needs no retiming. The analog clock runs only for the N cycles of a conversion.
// a_run stays high for one cycle after the clock stops (the integrator holds its residue), and
// a_rst and a_sel change only when a_run falls, a full cycle after the last clock edge.

`timescale 1ns / 1ps

module tobrel_ctrl (
    input  logic        clk,        // 1 MHz conversion clock
    input  logic        rst_n,      // asynchronous reset, active low
    input  logic        pd,         // power-down request, active high
    input  logic [1:0]  osr,        // 0: N = 2048, 1: 8192 (trim), 2: 512, 3: 32 (self-test)
    input  logic        dsm_bit,    // modulator bit, down-shifted from VDDA
    input  logic        bias_ok,    // bias running, down-shifted from VDDA
    output logic        a_on,       // analog on (complement of power-down)
    output logic        a_clk,      // gated conversion clock to the analog side
    output logic [2:0]  a_sel,      // one-hot core select
    output logic        a_rst,      // integrator reset
    output logic        a_run,      // integrate and count
    output logic [13:0] code0,      // count of ones of core 0's last conversion
    output logic [13:0] code1,
    output logic [13:0] code2,
    output logic        valid,      // one-cycle pulse: all three codes updated
    output logic        ready       // a full set of codes since wake-up
);

  localparam logic [1:0] S_OFF = 2'd0, S_WAKE = 2'd1, S_SETTLE = 2'd2, S_CONV = 2'd3;
  localparam int WAKE_CYCLES = 64;
  localparam int SETTLE_CYCLES = 16;

  function automatic logic [13:0] length(input logic [1:0] mode);
    case (mode)
      2'd0: return 14'd2048;
      2'd1: return 14'd8192;
      2'd2: return 14'd512;
      default: return 14'd32;
    endcase
  endfunction

  // synchronisers; PD resets to 1 so the analog stays off until PD is seen low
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

  logic [1:0]  state;
  logic [6:0]  wait_count;    // WAKE: cycles with bias_ok high
  logic [3:0]  settle_count;  // SETTLE: cycles since the last conversion or WAKE
  logic [12:0] bit_count;     // CONV: bits counted so far, 0 .. N-1
  logic [13:0] ones;          // CONV: ones among them
  logic [1:0]  core;          // core being converted, 0 .. 2
  logic [1:0]  osr_l;         // mode latched for the round
  logic [13:0] hold0, hold1;  // codes of cores 0 and 1 of the round under way
  logic [2:0]  sel_q;         // core select, launched when a_run falls
  logic        on_q;          // analog on
  logic        conv_q;        // clock enable: one cycle a counted bit
  logic        tail_q;        // conv_q one cycle later: a_run covers the residue cycle

  wire [12:0] bit_last = 13'(length(osr_l) - 14'd1);
  wire [13:0] ones_next = ones + {13'd0, dsm_bit};
  wire in_round = (state == S_SETTLE) || (state == S_CONV);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_OFF;
      wait_count   <= '0;
      settle_count <= '0;
      bit_count    <= '0;
      ones         <= '0;
      core         <= '0;
      osr_l        <= '0;
      hold0        <= '0;
      hold1        <= '0;
      code0        <= '0;
      code1        <= '0;
      code2        <= '0;
      valid        <= 1'b0;
      ready        <= 1'b0;
      on_q         <= 1'b0;
      sel_q        <= '0;
      conv_q       <= 1'b0;
      tail_q       <= 1'b0;
    end else begin
      valid  <= 1'b0;
      tail_q <= conv_q;
      if (pd_s) begin
        // power-down: analog off, codes kept
        state      <= S_OFF;
        ready      <= 1'b0;
        on_q       <= 1'b0;
        sel_q      <= '0;
        conv_q     <= 1'b0;
        wait_count <= '0;
      end else if (in_round && !ok_s) begin
        // bias lost: back to WAKE with the analog kept on, or the bias could not start again
        state      <= S_WAKE;
        ready      <= 1'b0;
        sel_q      <= '0;
        conv_q     <= 1'b0;
        wait_count <= '0;
      end else if (in_round && osr_s != osr_l) begin
        // mode changed: the round restarts at the new length
        state        <= S_SETTLE;
        ready        <= 1'b0;
        osr_l        <= osr_s;
        core         <= 2'd0;
        settle_count <= '0;
        sel_q        <= 3'b001;
        conv_q       <= 1'b0;
      end else begin
        case (state)
          S_OFF: begin
            state      <= S_WAKE;
            on_q       <= 1'b1;
            wait_count <= '0;
          end
          S_WAKE: begin
            on_q <= 1'b1;
            if (!ok_s) begin
              wait_count <= '0;
            end else if (wait_count == 7'(WAKE_CYCLES - 1)) begin
              state        <= S_SETTLE;
              osr_l        <= osr_s;
              core         <= 2'd0;
              settle_count <= '0;
              sel_q        <= 3'b001;
            end else begin
              wait_count <= wait_count + 7'd1;
            end
          end
          S_SETTLE: begin
            if (settle_count == 4'(SETTLE_CYCLES - 1)) begin
              state     <= S_CONV;
              conv_q    <= 1'b1;   // raised at R0; bits are counted at R1 .. RN
              bit_count <= '0;
              ones      <= '0;
            end else begin
              settle_count <= settle_count + 4'd1;
            end
          end
          S_CONV: begin
            ones      <= ones_next;
            bit_count <= bit_count + 13'd1;
            if (bit_count == bit_last) begin
              conv_q       <= 1'b0;  // the clock stops after its Nth pulse
              state        <= S_SETTLE;
              settle_count <= '0;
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
                osr_l <= osr_s;
                sel_q <= 3'b001;
              end else begin
                core  <= core + 2'd1;
                sel_q <= (core == 2'd0) ? 3'b010 : 3'b100;
              end
            end
          end
          default: state <= S_OFF;
        endcase
      end
    end
  end

  // falling-edge launch; the integrator is reset whenever the analog is on and not converting
  logic clk_en;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_on   <= 1'b0;
      clk_en <= 1'b0;
      a_run  <= 1'b0;
      a_rst  <= 1'b0;
      a_sel  <= '0;
    end else begin
      a_on   <= on_q;
      clk_en <= conv_q & on_q;
      a_run  <= (conv_q | tail_q) & on_q;
      a_rst  <= on_q & !(conv_q | tail_q);
      if (!(conv_q | tail_q) || !on_q) a_sel <= on_q ? sel_q : 3'b000;
    end
  end

  // the enable changes only while clk is low, so no pulse is cut
  assign a_clk = clk & clk_en;

endmodule
