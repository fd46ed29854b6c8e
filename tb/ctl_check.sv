// Behavioural ring and divider around saiga_ctl, for checking the controller by itself.
`timescale 1ps / 1fs

module ctl_check;

  // BAND LAW
  // Band b runs at f_fast = top / (1 + step·b) on tap 0 and f_fast·(1 - span) on
  // tap 7, with (tap / 7)^bend between. With the loop closed the ring sits at the
  // target when the band reaches it, else at the nearer end with lead asserted.
  real top_hz = 6.5e9;
  real band_step = 0.1;
  real span = 0.22;
  real bend = 1.0;
  int  ndiv_start = 16;
  int  ref100 = 0;                      // run in the 100 MHz reference mode
  int  flag_burst = 0;                  // flag cycles forced once after lock
  int  check_registers = 0;
  int  reset_at = 0;                    // cycles after the start at which reset is pulsed again
  int  stuck = 0;                       // flag cycles forced once the loop closes
  real ref_period_ps = 4000.0;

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

  always #(ref_period_ps / 2.0) ref_clk = ~ref_clk;

  function automatic real tap_hz(input int code, input int tap);
    return top_hz / (1.0 + band_step * code) * (1.0 - span * $pow(tap / 7.0, bend));
  endfunction

  // The target follows the programmed N, the divider the ndiv port
  function automatic real target_hz();
    return dut.ratio * 1e12 / ref_period_ps;
  endfunction

  function automatic logic reachable();
    return target_hz() <= tap_hz(band, 0) && target_hz() >= tap_hz(band, 7);
  endfunction

  // Tap 4 stands for the filter's precharge whenever vc is not driven
  function automatic real ring_hz();
    if (loop_en && reachable())
      return target_hz();
    else if (loop_en)
      return (target_hz() > tap_hz(band, 0)) ? tap_hz(band, 0) : tap_hz(band, 7);
    else if (pre_vc)
      return tap_hz(band, psel);
    else
      return tap_hz(band, 4);
  endfunction

  // RING AND DIVIDER
  // Odd offsets keep div_clk edges off ref_clk edges
  initial begin
    #(137.3);
    forever begin
      if (div_rst !== 1'b0) begin
        div_clk = 1'b0;
        wait (div_rst === 1'b0);
        #(211.7);
      end
      #(0.5e12 * ndiv / ring_hz()) div_clk = ~div_clk;
    end
  end

  // PFD FLAGS
  int   burst_left = 0;
  logic burst_done = 1'b0;

  always @(posedge ref_clk) begin
    if (lock && !burst_done && flag_burst > 0) begin
      burst_left <= flag_burst;
      burst_done <= 1'b1;
    end else if (loop_en && !burst_done && stuck > 0) begin
      burst_left <= stuck;
      burst_done <= 1'b1;
    end else if (burst_left > 0) begin
      burst_left <= burst_left - 1;
    end
    lead <= #(1300) (loop_en && !reachable()) || burst_left > 0;
  end

  // PRESET TAP
  int preset_psel = -1;
  int tap0_count = -1;
  int stepped = 0;

  always @(posedge ref_clk)
    if (dut.state == 4'd3) begin
      preset_psel <= psel;
      tap0_count  <= dut.tap0_count;
    end else if (dut.state == 4'd2 && dut.stepped) begin
      stepped <= 1;
    end

  // REGISTER ACCESS
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  int cycles;

  task automatic wait_lock(input int limit);
    cycles = 0;
    while (cycles < limit && !lock && dut.state != 4'd7) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // REGISTER CASES
  int register_errors = 0;

  task automatic expect_register(input logic [3:0] address, input logic [7:0] mask,
                                 input logic [7:0] expected, input string label);
    logic [7:0] value;
    read_register(address, value);
    if ((value & mask) !== expected) begin
      register_errors++;
      $display("register miss: %s reads %02h under mask %02h, expected %02h", label, value, mask, expected);
    end
  endtask

  logic [7:0] rejected [4] = '{8'd34, 8'd46, 8'd16, 8'd14};

  task automatic expect_port(input logic value, input logic expected, input string label);
    if (value !== expected) begin
      register_errors++;
      $display("register miss: %s reads %b, expected %b", label, value, expected);
    end
  endtask

  task automatic check_register_block();
    expect_register(4'd7, 8'hff, 8'h04, "version");
    expect_register(4'd4, 8'hf1, 8'h61, "locked status");

    write_register(4'd1, 8'd13);
    expect_register(4'd1, 8'hff, 8'd16, "ndiv after 13");
    expect_register(4'd4, 8'hf8, 8'h68, "bad_write after 13");
    write_register(4'd1, 8'd19);
    write_register(4'd1, 8'h2e);
    expect_register(4'd1, 8'hff, 8'd16, "ndiv after 19 and 0x2e");
    write_register(4'd4, 8'h08);
    expect_register(4'd4, 8'h08, 8'h00, "bad_write cleared");

    write_register(4'd0, 8'h04);
    expect_register(4'd0, 8'hff, 8'h04, "control keeps auto_relock");
    write_register(4'd0, 8'h00);

    write_register(4'd1, 8'd17);
    expect_register(4'd4, 8'hf1, 8'h00, "restart after ndiv 17");
    expect_register(4'd1, 8'hff, 8'd17, "ndiv 17");
    wait_lock(2000);
    expect_register(4'd4, 8'hf7, 8'h61, "relocked at 17");

    write_register(4'd0, 8'h02);
    expect_register(4'd4, 8'hf0, 8'h10, "relock goes to search");
    wait_lock(2000);
    expect_register(4'd4, 8'hf7, 8'h61, "locked after relock");

    write_register(4'd2, 8'd3);
    write_register(4'd0, 8'h09);
    wait_lock(2000);
    expect_register(4'd2, 8'hff, 8'd3, "manual band 3 kept");
    write_register(4'd0, 8'h01);
    write_register(4'd0, 8'h00);
    wait_lock(2000);

    // MODE
    write_register(4'd4, 8'h08);
    expect_register(4'd8, 8'hff, 8'h00, "integer mode after reset");
    write_register(4'd1, 8'd40);
    expect_register(4'd1, 8'hff, 8'd17, "ndiv after 40 in the integer mode");
    expect_register(4'd4, 8'hf9, 8'h69, "bad_write after 40, lock kept");
    write_register(4'd4, 8'h08);
    write_register(4'd8, 8'h03);
    expect_register(4'd8, 8'hff, 8'h00, "mode after 0x03");
    expect_register(4'd1, 8'hff, 8'd17, "ndiv after mode 0x03");
    expect_register(4'd4, 8'hf9, 8'h69, "bad_write after mode 0x03, lock kept");
    write_register(4'd4, 8'h08);
    expect_port(irange, 1'b0, "irange in the integer mode");

    write_register(4'd8, 8'h01);
    expect_register(4'd8, 8'hff, 8'h01, "mode 1");
    expect_register(4'd1, 8'hff, 8'd40, "default ratio of the 100 MHz mode");
    expect_register(4'd4, 8'hf1, 8'h00, "restart after the mode write");
    expect_port(irange, 1'b1, "irange in the 100 MHz mode");
    expect_port(ndiv == 6'd16, 1'b1, "ndiv port 16 in start");
    foreach (rejected[i]) begin
      write_register(4'd1, rejected[i]);
      expect_register(4'd1, 8'hff, 8'd40, $sformatf("ndiv after %0d in the 100 MHz mode", rejected[i]));
      expect_register(4'd4, 8'h08, 8'h08, $sformatf("bad_write after %0d", rejected[i]));
      write_register(4'd4, 8'h08);
    end
    write_register(4'd1, 8'd45);
    expect_register(4'd1, 8'hff, 8'd45, "ndiv 45 in the 100 MHz mode");
    expect_register(4'd4, 8'h08, 8'h00, "no bad_write after 45");
    write_register(4'd8, 8'h02);
    expect_register(4'd8, 8'hff, 8'h01, "mode after 0x02");
    expect_register(4'd1, 8'hff, 8'd45, "ndiv after mode 0x02");
    expect_register(4'd4, 8'h08, 8'h08, "bad_write after mode 0x02");
    write_register(4'd4, 8'h08);

    write_register(4'd8, 8'h00);
    expect_register(4'd8, 8'hff, 8'h00, "mode 0");
    expect_register(4'd1, 8'hff, 8'd16, "default ratio of the integer mode");
    expect_port(irange, 1'b0, "irange back in the integer mode");
    expect_register(4'd9, 8'hff, 8'h00, "unused address 9");
    expect_register(4'd15, 8'hff, 8'h00, "unused address 15");
  endtask

  // RUN
  logic [7:0] status, kv, search, version, ndiv_read;
  int cycles_to_lock;

  initial begin
    void'($value$plusargs("top_hz=%f", top_hz));
    void'($value$plusargs("step=%f", band_step));
    void'($value$plusargs("span=%f", span));
    void'($value$plusargs("bend=%f", bend));
    void'($value$plusargs("ndiv=%d", ndiv_start));
    void'($value$plusargs("burst=%d", flag_burst));
    void'($value$plusargs("registers=%d", check_registers));
    void'($value$plusargs("reset_at=%d", reset_at));
    void'($value$plusargs("stuck=%d", stuck));
    void'($value$plusargs("ref100=%d", ref100));
    if (ref100 != 0) ref_period_ps = 10000.0;

    if ($test$plusargs("rules")) begin
      for (int delta = 1; delta < 1024; delta++)
        $display("code %0d %0d", delta, dut.trim_code(10'(delta)));
      for (int delta = 1; delta < 256; delta++)
        for (int above = 0; above <= delta; above++)
          $display("tap %0d %0d %0d", above, delta, dut.preset_tap(10'(above), 10'(delta)));
      for (int n = 35; n <= 45; n++)
        for (int delta = 1; delta < 1024; delta++)
          $display("code100 %0d %0d %0d", n, delta, dut.trim_code_ref100(6'(n), 10'(delta)));
      $finish;
    end

    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;

    // Writes are ignored until the reset synchroniser lets go
    repeat (3) @(posedge ref_clk);
    if (ref100 != 0) write_register(4'd8, 8'h01);
    if (ndiv_start != (ref100 != 0 ? 40 : 16)) write_register(4'd1, 8'(ndiv_start));

    if (reset_at > 0) begin
      repeat (reset_at) @(posedge ref_clk);
      @(negedge ref_clk) rst_n = 1'b0;
      repeat (3) @(posedge ref_clk);
      @(negedge ref_clk) rst_n = 1'b1;
      repeat (3) @(posedge ref_clk);
      if (ref100 != 0) write_register(4'd8, 8'h01);
      if (ndiv_start != (ref100 != 0 ? 40 : 16)) write_register(4'd1, 8'(ndiv_start));
    end

    wait_lock(2000);
    cycles_to_lock = cycles;

    // Let a flag burst run out and the loop settle before reading back
    repeat (flag_burst > 0 || stuck > 0 ? 400 : 40) @(posedge ref_clk);
    read_register(4'd4, status);
    read_register(4'd5, kv);
    read_register(4'd6, search);
    read_register(4'd7, version);
    read_register(4'd1, ndiv_read);
    $display("result band=%0d icode=%0d kv=%0d search=%0d tap0=%0d psel=%0d stepped=%0d lock=%0d loss=%0d cal_fail=%0d state=%0d ndiv=%0d cycles=%0d",
             band, icode, kv, search, tap0_count, preset_psel, stepped, status[0], status[1], status[2],
             status[6:4], ndiv_read, cycles_to_lock);

    if (check_registers != 0) begin
      check_register_block();
      $display("registers errors=%0d", register_errors);
    end
    $finish;
  end

endmodule
