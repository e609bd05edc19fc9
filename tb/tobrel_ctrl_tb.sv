// tobrel_ctrl_tb: directed self-checking bench of the conversion controller in Icarus, around a
// behavioural stand-in of the VDDA side. It prints one line per failed check and, last,
// "failures = N" and "logic: N passed, N failed".

`timescale 1ns / 1ps

module tobrel_ctrl_tb;
  localparam real CLK_NS = 1000.0;
  localparam real BIAS_NS = 5000.0;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1;
  logic [1:0] osr = 2'd3;
  logic dsm_bit, bias_ok;
  logic a_on, a_clk, a_rst, a_run, valid, ready;
  logic [2:0] a_sel;
  logic [13:0] code0, code1, code2;

  tobrel_ctrl dut (.*);

  always #(CLK_NS / 2) clk = ~clk;

  int passed = 0, failed = 0;
  task automatic check(input bit cond, input string what);
    if (cond) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic int length(input int mode);
    case (mode)
      0: return 2048;
      1: return 8192;
      2: return 512;
      default: return 32;
    endcase
  endfunction

  // bias stand-in: bias_ok rises BIAS_NS after the analog is on with VDDA present, only while
  // a_on is high, and falls at once when a_on falls or VDDA goes
  logic vdda_ok = 1'b1;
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

  // modulator stand-in: phi2 integrates while a_clk is high, the strobe decides after each phi2
  // and the bit latch hands the decision to the next phi2; the reset clears the integrator
  real r_core [3] = '{0.52, 0.47, 0.58};
  real u = 0.0;
  logic bit_l = 1'b0;
  int n_applied = 0, ones_applied = 0;
  int last_n [3], last_ones [3];
  logic conv_open = 1'b0;
  int core_of_conv = -1;

  assign dsm_bit = bit_l;

  function automatic int sel_index(input logic [2:0] s);
    case (s)
      3'b001: return 0;
      3'b010: return 1;
      3'b100: return 2;
      default: return -1;
    endcase
  endfunction

  always @(posedge a_rst) u = 0.0;

  always @(posedge a_clk) begin
    if (a_run && !a_rst && a_on) begin
      if (!conv_open) begin
        conv_open = 1'b1;
        n_applied = 0;
        ones_applied = 0;
        core_of_conv = sel_index(a_sel);
      end
      if (sel_index(a_sel) >= 0) u = u + r_core[sel_index(a_sel)] - (bit_l ? 1.0 : 0.0);
      n_applied++;
      ones_applied += bit_l;
    end
  end

  always @(negedge a_clk) begin
    if (a_run && a_on) bit_l <= (u > 0.0);
  end

  always @(negedge a_run) begin
    if (conv_open && core_of_conv >= 0) begin
      last_n[core_of_conv] = n_applied;
      last_ones[core_of_conv] = ones_applied;
    end
    conv_open = 1'b0;
  end

  // launch timing: a_run, a_rst and a_sel change only at a falling CLK edge and at least half a
  // cycle away from every analog clock edge; a_clk pulses are whole and only while converting
  time t_clk_edge = 0, t_control = 0;
  logic control_pending = 1'b0;
  int launch_changes = 0;
  always @(a_run or a_rst or a_sel) begin
    if ($time > 0) begin
      launch_changes++;
      check(clk == 1'b0 && ($time % time'(CLK_NS)) == 0,
            $sformatf("a_run/a_rst/a_sel changed off a falling CLK edge (%b %b %b)", a_run, a_rst, a_sel));
      // a power-down abort may stop the analog at the edge that ends a pulse
      if (a_on)
        check(($time - t_clk_edge) >= time'(CLK_NS / 2) || t_clk_edge == 0,
              $sformatf("a control changed %0t ns after an a_clk edge", $time - t_clk_edge));
      t_control = $time;
      control_pending = 1'b1;
    end
  end
  time t_aclk_rise = 0;
  int aclk_pulses = 0;
  always @(a_clk) begin
    if (control_pending) begin
      check(($time - t_control) >= time'(CLK_NS / 2),
            $sformatf("a_clk edge %0t ns after a control change", $time - t_control));
      control_pending = 1'b0;
    end
    t_clk_edge = $time;
    if (a_clk) begin
      t_aclk_rise = $time;
      aclk_pulses++;
      check(a_run && !a_rst && a_on, "a_clk runs outside a conversion");
    end else if (t_aclk_rise != 0) begin
      check(($time - t_aclk_rise) == time'(CLK_NS / 2),
            $sformatf("a_clk pulse of %0t ns", $time - t_aclk_rise));
    end
  end

  // reset whenever the analog is on and not converting; never reset and run together
  int reset_checks = 0;
  always @(negedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      reset_checks++;
      if (a_on && !a_run)
        check(a_rst === 1'b1, "analog on, not converting, integrator not in reset");
      check(!(a_rst && a_run), "a_rst and a_run high together");
      if (!a_on)
        check(a_run == 1'b0 && a_sel == 3'b000 && a_clk == 1'b0, "analog off with run, sel or clock");
    end
  end

  // every VALID: three conversions of equal length N, codes equal to the ones applied
  int valid_count = 0;
  time t_bias_rise = 0;
  always @(posedge bias_ok) t_bias_rise = $time;
  always @(posedge clk) if (valid) valid_count++;

  int n_expect;
  always @(posedge clk) begin
    if (valid) begin
      n_expect = length(dut.osr_l);
      #1;
      check(last_n[0] == last_n[1] && last_n[0] == n_expect,
            $sformatf("published codes of length %0d %0d, expected %0d", last_n[0], last_n[1], n_expect));
      check(code0 == last_ones[0], $sformatf("code0 %0d, applied ones %0d", code0, last_ones[0]));
      check(code1 == last_ones[1], $sformatf("code1 %0d, applied ones %0d", code1, last_ones[1]));
      check(ready, "READY low with VALID");
    end
  end
  // code2 is published at the edge that counts core 2's last bit, before its a_run falls
  always @(negedge a_run) begin
    #1;
    if (ready && core_of_conv == 2)
      check(code2 == last_ones[2] && last_n[2] == length(dut.osr_l),
            $sformatf("code2 %0d of %0d phases, applied ones %0d", code2, last_n[2], last_ones[2]));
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

  function automatic int round_cycles(input int mode);
    return 3 * (16 + length(mode));
  endfunction

  task automatic check_codes(input int mode);
    int n;
    n = length(mode);
    cycles(2);
    check(last_n[0] == n && last_n[1] == n && last_n[2] == n,
          $sformatf("OSR %0d: lengths %0d %0d %0d, expected %0d", mode, last_n[0], last_n[1], last_n[2], n));
    check($abs(real'(code0) - r_core[0] * n) <= 1.0, $sformatf("OSR %0d: code0 %0d against %0.2f", mode, code0, r_core[0] * n));
    check($abs(real'(code1) - r_core[1] * n) <= 1.0, $sformatf("OSR %0d: code1 %0d against %0.2f", mode, code1, r_core[1] * n));
    check($abs(real'(code2) - r_core[2] * n) <= 1.0, $sformatf("OSR %0d: code2 %0d against %0.2f", mode, code2, r_core[2] * n));
  endtask

  bit seen;
  int v0, pulses0;
  time t_on;
  logic [13:0] kept0;
  initial begin
    // reset with unknown inputs: every output known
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

    // wake-up at OSR 3: reset and no clock in WAKE, 64 cycles after bias_ok
    pulses0 = aclk_pulses;
    pd = 1'b0;
    @(posedge a_on);
    t_on = $time;
    cycles(3);
    check(a_rst == 1'b1 && a_run == 1'b0, "WAKE: integrator not in reset");
    @(posedge a_run);
    check(($time - t_bias_rise) >= (64 + 16) * CLK_NS,
          $sformatf("first conversion %0t ns after bias_ok, under 64 + 16 cycles", $time - t_bias_rise));
    check(aclk_pulses == pulses0, $sformatf("%0d a_clk pulses in WAKE and settle", aclk_pulses - pulses0));
    wait_valid(round_cycles(3) + 10, seen);
    check(seen, "no VALID after one round at OSR 3");
    check_codes(3);
    check(aclk_pulses - pulses0 == 3 * 32, $sformatf("%0d a_clk pulses in a round at OSR 3, expected 96", aclk_pulses - pulses0));
    v0 = valid_count;
    wait_valid(round_cycles(3) + 10, seen);
    check(seen && valid_count == v0 + 1, "the round does not repeat with one VALID");

    // PD mid-round: analog off within 3 cycles, no VALID, READY cleared, codes kept
    cycles(60);
    kept0 = code0;
    v0 = valid_count;
    pd = 1'b1;
    cycles(3);
    #1;
    check(a_on == 1'b0 && a_run == 1'b0 && a_sel == 3'b000, "PD mid-round: analog not off after 3 cycles");
    check(ready == 1'b0, "PD mid-round: READY not cleared");
    cycles(50);
    check(valid_count == v0 && code0 == kept0, "PD mid-round: VALID or codes changed");

    // late VDDA: PD low long before VDDA; 64 cycles counted after bias_ok
    vdda_ok = 1'b0;
    pd = 1'b0;
    cycles(200);
    check(bias_ok == 1'b0 && a_run == 1'b0 && a_sel == 3'b000, "no VDDA: a conversion started");
    check(a_on == 1'b1 && a_rst == 1'b1, "no VDDA: analog not on with the integrator in reset");
    vdda_ok = 1'b1;
    @(posedge a_run);
    check(($time - t_bias_rise) >= (64 + 16) * CLK_NS,
          $sformatf("late VDDA: conversion %0t ns after bias_ok, under 64 + 16 cycles", $time - t_bias_rise));
    wait_valid(round_cycles(3) + 10, seen);
    check(seen, "late VDDA: no VALID");

    // VDDA dip mid-round: abort, no VALID; the controller restarts by itself
    cycles(70);
    v0 = valid_count;
    vdda_ok = 1'b0;
    #(3000);
    vdda_ok = 1'b1;
    cycles(5);
    check(ready == 1'b0, "VDDA dip: READY not cleared");
    check(a_on == 1'b1, "VDDA dip: analog switched off, nothing can raise bias_ok");
    check(a_run == 1'b0 && a_rst == 1'b1, "VDDA dip: not back in reset");
    check(valid_count == v0, "VDDA dip: VALID from the aborted round");
    wait_valid(64 + 10 + round_cycles(3) + 10, seen);
    check(seen && ready, "VDDA dip: no new VALID and READY with PD low and supplies good");
    check_codes(3);

    // mode change mid-round: abort, then a full round at the new length
    cycles(70);
    v0 = valid_count;
    osr = 2'd2;
    cycles(4);
    check(ready == 1'b0, "OSR change: READY not cleared");
    wait_valid(round_cycles(2) + 20, seen);
    check(seen, "OSR 2: no VALID");
    check_codes(2);

    // OSR 0, then the trim mode
    osr = 2'd0;
    wait_valid(2 * round_cycles(0) + 20, seen);
    check(seen, "OSR 0: no VALID");
    check_codes(0);
    osr = 2'd1;
    wait_valid(2 * round_cycles(1) + 20, seen);
    check(seen, "OSR 1: no VALID");
    check_codes(1);

    check(launch_changes > 0 && reset_checks > 0, "timing checks never ran");
    $display("failures = %0d", failed);
    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    repeat (200000) @(posedge clk);
    $display("FAIL: watchdog, the bench did not finish in 200000 cycles");
    $display("failures = %0d", failed + 1);
    $display("logic: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end
endmodule
