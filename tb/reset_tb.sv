// Reset test of saiga_ctl: counts output bits that are unknown during and after reset, and bypass misses.
`timescale 1ps / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       div_clk = 1'b0;
  logic       lead = 1'b0;
  logic       lag = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] icode;
  logic       irange;
  logic [5:0] ndiv;
  logic       div_rst;
  logic [2:0] psel;
  logic       pre_vc;
  logic       pre_fil;
  logic       loop_en;
  logic       bias_byp;
  logic       lock;

  saiga_ctl dut (
    .ref_clk, .rst_n, .div_clk, .lead, .lag, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .icode, .irange, .ndiv, .div_rst, .psel, .pre_vc, .pre_fil, .loop_en, .bias_byp, .lock
  );

  // The divider runs through the whole test, reset included, at a period
  // unrelated to ref_clk. The reference stops once near the end.
  logic ref_running = 1'b1;

  always #2000 ref_clk = ref_running && !ref_clk;
  always #1613 div_clk = ~div_clk;

  // UNKNOWN BITS
  // A bit counts once, whichever sample first finds it unknown. Every
  // address is read, the unused ones too.
  logic [7:0]  rdata_seen [16];
  logic [25:0] outputs_seen;

  function automatic logic [25:0] unknown_bits(input logic [25:0] value);
    logic [25:0] bits;
    for (int i = 0; i < 26; i++)
      bits[i] = $isunknown(value[i]);
    return bits;
  endfunction

  task automatic sample();
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1;
      for (int i = 0; i < 8; i++)
        if ($isunknown(reg_rdata[i])) rdata_seen[address][i] = 1'b1;
    end
    outputs_seen |= unknown_bits({band, icode, irange, ndiv, div_rst, psel, pre_vc, pre_fil, loop_en, bias_byp, lock});
  endtask

  // BYPASS
  // The bias bypass must read 1 in reset and in the start state
  int bypass_open;

  task automatic check_bypass();
    if (bias_byp !== 1'b1) bypass_open++;
  endtask

  int total;

  initial begin
    outputs_seen = '0;
    for (int address = 0; address < 16; address++) rdata_seen[address] = '0;

    // Reset goes low before the first clock edge. A clock edge with reset_n
    // unknown would run the state decoder's default branch, which loads
    // several registers and would hide a missing reset value.
    bypass_open = 0;
    #1 rst_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    sample();
    check_bypass();

    // The start state lasts until 12 cycles after the release
    rst_n = 1'b1;
    @(negedge ref_clk);
    sample();
    check_bypass();
    repeat (4) @(negedge ref_clk);
    sample();
    check_bypass();
    repeat (40) @(negedge ref_clk);
    sample();

    // The watchdog clears the sequencer 64 div_clk cycles after the reference
    // stops, and the sequence restarts when it returns
    ref_running = 1'b0;
    repeat (100) @(negedge div_clk);
    sample();
    check_bypass();
    ref_running = 1'b1;
    repeat (4) @(negedge ref_clk);
    sample();

    // A mode write to the 100 MHz reference, whose start state lasts 4 cycles
    repeat (12) @(negedge ref_clk);
    reg_addr  = 4'd8;
    reg_wdata = 8'h01;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    @(negedge ref_clk);
    sample();
    check_bypass();
    repeat (40) @(negedge ref_clk);
    sample();

    total = $countones(outputs_seen);
    for (int address = 0; address < 16; address++) total += $countones(rdata_seen[address]);
    $display("reset_unknowns = %0d", total);
    $display("reset_bypass_open = %0d", bypass_open);
    $finish(0);
  end

endmodule
