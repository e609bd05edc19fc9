// tobrel_ctrl_tb: self-checking directed bench of the conversion controller in Icarus.
//
// Around the controller sits a behavioural stand-in of the VDDA side, written here from the
// plan's description, not the real-number model (model/ is not built yet):
//   bias     bias_ok rises BIAS_NS after the analog is switched on with VDDA present, and only
//            while a_on is high; it falls at once when a_on falls or VDDA goes.
//   clkgen   a_run, a_rst and a_sel are retimed to the falling edge of a_clk (R4).
//   SC loop  first-order: at each rising a_clk edge with run retimed high, u += r_k - bit;
//            the comparator decides at the falling edge, the bit is held through the next
//            phase and steers the next integration (R3).
// The stand-in counts, for every conversion, the phases it integrated and the ones it applied;
// the checks compare the controller's codes with them. Cases: reset with unknown inputs, a
// normal wake-up and rounds at OSR 3, a late VDDA (the 64-cycle wait starts when bias_ok rises),
// a VDDA dip mid-round (the controller must restart by itself), an OSR change mid-round (R10),
// PD mid-round (R8), and OSR 0 for one full 2048-cycle round.
// Prints one line per failed check and, last, "failures = N" and "N passed, N failed".

`timescale 1ns / 1ps

module tobrel_ctrl_tb;
  localparam real CLK_NS = 1000.0;
  localparam real BIAS_NS = 5000.0;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
  logic [1:0] osr = 2'd3;
  logic dsm_bit, bias_ok;
  logic a_on, a_clk, a_rst, a_run, valid, ready;
  logic [2:0] a_sel;
  logic [11:0] code0, code1, code2;

  tobrel_ctrl dut (.*);

  always #(CLK_NS / 2) clk = ~clk;

  int passed = 0, failed = 0;
  task automatic check(input bit cond, input string what);
    if (cond) passed++;
    else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // ---- VDDA-side stand-in ----------------------------------------------------------------
  logic vdda_ok = 1'b1;
  logic bias_run = 1'b0;
  always @(a_on or vdda_ok) begin
    if (!(a_on && vdda_ok)) bias_run = 1'b0;
  end
  // bias_ok follows the reference with its start-up time, only while a_on is high.
  initial begin
    bias_ok = 1'b0;
    forever begin
      @(a_on or vdda_ok);
      if (a_on && vdda_ok) begin
        fork : start
          begin
            #(BIAS_NS);
            if (a_on && vdda_ok) bias_ok = 1'b1;
          end
          begin
            @(negedge a_on or negedge vdda_ok);
          end
        join_any
        disable start;
      end
      if (!(a_on && vdda_ok)) bias_ok = 1'b0;
    end
  end

  real r_core [3] = '{0.52, 0.47, 0.58};
  real u = 0.0;
  logic run_r = 1'b0, rst_r = 1'b0;
  logic [2:0] sel_r = 3'b000;
  logic bit_l = 1'b0;
  int n_applied = 0, ones_applied = 0;
  int last_n [3], last_ones [3];
  logic conv_open = 1'b0;
  int core_of_conv = -1;

  assign dsm_bit = bit_l;

  always @(negedge a_clk or negedge a_on) begin
    if (!a_on) begin
      run_r <= 1'b0; rst_r <= 1'b0; sel_r <= 3'b000;
    end else begin
      run_r <= a_run;
      rst_r <= a_rst;
      sel_r <= a_sel;
      bit_l <= (u > 0.0);     // comparator strobe after the integrate phase
    end
  end

  function automatic int sel_index(input logic [2:0] s);
    case (s)
      3'b001: return 0;
      3'b010: return 1;
      3'b100: return 2;
      default: return -1;
    endcase
  endfunction

  always @(posedge a_clk) begin
    if (rst_r) begin
      u = 0.0;
    end
    if (run_r) begin
      if (!conv_open) begin
        conv_open = 1'b1;
        n_applied = 0;
        ones_applied = 0;
        core_of_conv = sel_index(sel_r);
      end
      if (sel_index(sel_r) >= 0) u = u + r_core[sel_index(sel_r)] - (bit_l ? 1.0 : 0.0);
      n_applied++;
      ones_applied += bit_l;
    end
  end
  // A conversion closes when run falls in the analog domain.
  always @(negedge run_r) begin
    if (conv_open && core_of_conv >= 0) begin
      last_n[core_of_conv] = n_applied;
      last_ones[core_of_conv] = ones_applied;
    end
    conv_open = 1'b0;
  end

  // ---- Bookkeeping for the checks ---------------------------------------------------------
  int valid_count = 0;
  time t_bias_rise = 0, t_first_rst = 0;
  always @(posedge bias_ok) t_bias_rise = $time;
  always @(posedge clk) if (valid) valid_count++;

  // Every VALID: the three codes equal the ones applied, over N complete phases each.
  int n_expect;
  always @(posedge clk) begin
    if (valid) begin
      n_expect = 2048 >> dut.osr_l;
      check(last_n[0] == last_n[1] && last_n[1] == last_n[2],
            $sformatf("published codes of unequal length %0d %0d %0d", last_n[0], last_n[1], last_n[2]));
      check(code0 == last_ones[0], $sformatf("code0 %0d, applied ones %0d", code0, last_ones[0]));
      check(code1 == last_ones[1], $sformatf("code1 %0d, applied ones %0d", code1, last_ones[1]));
      check(code2 == last_ones[2], $sformatf("code2 %0d, applied ones %0d", code2, last_ones[2]));
      check(ready, "READY high with VALID");
    end
  end

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_valid(input int max_cycles, output bit seen);
    seen = 0;
    repeat (max_cycles) begin
      @(posedge clk);
      if (valid) begin seen = 1; break; end
    end
  endtask

  function automatic int round_cycles(input int o);
    return 3 * (16 + (2048 >> o));
  endfunction

  bit seen;
  int v0;
  real ratio;
  logic [11:0] kept0;
  initial begin
    // ---- Reset with unknown inputs: every output known ----
    osr = 2'bxx; pd = 1'bx;
    #10 rst_n = 1'b0;
    cycles(3);
    #1;
    check((^{a_on, a_clk, a_sel, a_rst, a_run, code0, code1, code2, valid, ready}) !== 1'bx,
          $sformatf("an output is unknown in reset: %b %b %b %b %b %h %h %h %b %b", a_on, a_clk, a_sel, a_rst, a_run, code0, code1, code2, valid, ready));
    check(a_on == 1'b0 && ready == 1'b0 && valid == 1'b0, "reset state: analog off, not ready");
    osr = 2'd3; pd = 1'b1;
    cycles(2);
    rst_n = 1'b1;
    cycles(5);
    check(a_on == 1'b0 && a_clk == 1'b0, "PD high: analog off, no clock");

    // ---- Normal wake-up at OSR 3 ----
    pd = 1'b0;
    @(posedge a_rst);
    t_first_rst = $time;
    check((t_first_rst - t_bias_rise) >= 64 * CLK_NS,
          $sformatf("WAKE %0t ns after bias_ok, under 64 cycles", t_first_rst - t_bias_rise));
    wait_valid(round_cycles(3) + 10, seen);
    check(seen, "no VALID after one round at OSR 3");
    check(last_n[0] == 256, $sformatf("conversion length %0d, expected 256", last_n[0]));
    ratio = real'(code0) / 256.0;
    check(ratio > 0.50 && ratio < 0.54, $sformatf("code0 %0d far from 0.52*256", code0));
    ratio = real'(code2) / 256.0;
    check(ratio > 0.56 && ratio < 0.60, $sformatf("code2 %0d far from 0.58*256", code2));
    v0 = valid_count;
    wait_valid(round_cycles(3) + 10, seen);
    check(seen && valid_count == v0 + 1, "the round does not repeat with one VALID");

    // ---- PD mid-round: analog off within 3 cycles, no VALID, READY cleared, codes kept ----
    cycles(300);
    kept0 = code0;
    v0 = valid_count;
    pd = 1'b1;
    cycles(3);
    #1;
    check(a_on == 1'b0 && a_run == 1'b0 && a_sel == 3'b000, "PD mid-round: analog not off after 3 cycles");
    check(ready == 1'b0, "PD mid-round: READY not cleared");
    cycles(50);
    check(valid_count == v0 && code0 == kept0, "PD mid-round: VALID or codes changed");

    // ---- Late VDDA: PD low long before VDDA; 64 cycles counted after bias_ok ----
    vdda_ok = 1'b0;
    pd = 1'b0;
    cycles(200);
    check(bias_ok == 1'b0 && a_rst == 1'b0 && a_run == 1'b0, "no VDDA: a conversion started");
    vdda_ok = 1'b1;
    @(posedge a_rst);
    check(($time - t_bias_rise) >= 64 * CLK_NS,
          $sformatf("late VDDA: reset %0t ns after bias_ok, under 64 cycles", $time - t_bias_rise));
    wait_valid(round_cycles(3) + 10, seen);
    check(seen, "late VDDA: no VALID");

    // ---- VDDA dip mid-round: abort, no VALID; the controller restarts by itself ----
    cycles(400);
    v0 = valid_count;
    vdda_ok = 1'b0;
    #(3000);
    vdda_ok = 1'b1;          // bias_ok can return only if the analog was kept on
    cycles(5);
    check(ready == 1'b0, "VDDA dip: READY not cleared");
    check(a_on == 1'b1, "VDDA dip: analog switched off, nothing can raise bias_ok");
    check(valid_count == v0, "VDDA dip: VALID from the aborted round");
    wait_valid(64 + 10 + round_cycles(3) + 10, seen);
    check(seen && ready, "VDDA dip: no new VALID and READY with PD low and supplies good");

    // ---- OSR change mid-round: abort, then a full round at the new length ----
    cycles(400);
    v0 = valid_count;
    osr = 2'd2;
    cycles(4);
    check(ready == 1'b0, "OSR change: READY not cleared");
    wait_valid(round_cycles(2) + 20, seen);
    check(seen && last_n[0] == 512 && last_n[1] == 512 && last_n[2] == 512,
          $sformatf("OSR change: lengths %0d %0d %0d, expected 512", last_n[0], last_n[1], last_n[2]));

    // ---- OSR 0: one round of 2048 per core ----
    osr = 2'd0;
    wait_valid(2 * round_cycles(0) + 20, seen);   // the round under way aborts, then one full
    check(seen && last_n[2] == 2048, $sformatf("OSR 0: length %0d, expected 2048", last_n[2]));
    ratio = real'(code1) / 2048.0;
    check(ratio > 0.465 && ratio < 0.475, $sformatf("OSR 0: code1 %0d far from 0.47*2048", code1));

    $display("failures = %0d", failed);
    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Watchdog by cycle count.
  initial begin
    repeat (40000) @(posedge clk);
    $display("FAIL: watchdog, the bench did not finish in 40000 cycles");
    $display("failures = %0d", failed + 1);
    $display("logic: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end
endmodule
