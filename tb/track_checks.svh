// Monitors of the tracking testbenches

  // word clock count
  integer cycle = 0;

  always @(posedge word_clock) cycle <= cycle + 1;

  // vref_en only through a search and the settling before it
  // The monitors sample at the falling word clock edge, where the core's outputs hold still.
  integer vref_run = 0;
  integer vref_errors = 0;
  logic vref_after = 1'b0;
  logic was_busy = 1'b0;

  always @(negedge word_clock) begin
    if (dut.u_zcal.busy === 1'b1) begin
      vref_run = 0;
      if (vref_en !== 1'b1) vref_errors += 1;
    end else if (vref_en === 1'b1) begin
      if (vref_run == 0) vref_after = was_busy;
      vref_run += 1;
      if (vref_run == (vref_after ? 3 : dut.u_bringup.VREF_WORDS + 3)) vref_errors += 1;
    end else begin
      vref_run = 0;
    end
    was_busy = dut.u_zcal.busy === 1'b1;
  end

  // Print the driver's codes, the taps and the enables at every change inside a named window
  string window = "";
  logic [81:0] shown;

  always @(negedge word_clock) begin
    if (window == "") begin
      shown = 'x;
    end else if ({dut.drive_pu, dut.drive_pd, dut.w_pre, dut.w_post, en_pu_b, en_pd, pre_en, en_load} !== shown) begin
      shown = {dut.drive_pu, dut.drive_pd, dut.w_pre, dut.w_post, en_pu_b, en_pd, pre_en, en_load};
      $display("change %s %0d %0d %0d %0d %0d %h %h %h %b", window, cycle, dut.drive_pu, dut.drive_pd, dut.w_pre,
               dut.w_post, en_pu_b, en_pd, pre_en, en_load);
    end
  end

  // Count each search's word clocks and those with the replicas on
  logic show_searches = 1'b0;
  integer searches = 0;
  integer search_clocks = 0;
  integer replica_clocks = 0;

  always @(negedge word_clock) begin
    if (dut.u_zcal.busy === 1'b1) begin
      search_clocks += 1;
      if (cal_en === 1'b1) replica_clocks += 1;
    end else if (search_clocks != 0) begin
      searches += 1;
      if (show_searches)
        $display("search %0d word_clocks=%0d cal_en_word_clocks=%0d found_pu=%0d found_pd=%0d timeout=%0d",
                 searches, search_clocks, replica_clocks, dut.cal_pu, dut.cal_pd, dut.cal_timeout);
      search_clocks = 0;
      replica_clocks = 0;
    end
  end

  // Wait until no search runs, vref is off and the codes have reached their targets
  task automatic wait_quiet(input integer limit, output integer clocks);
    clocks = 0;
    while ((dut.u_zcal.busy !== 1'b0 || vref_en !== 1'b0 || dut.stepping !== 1'b0) && clocks < limit) begin
      @(posedge word_clock);
      clocks += 1;
    end
  endtask

  // Wait for a commanded search to start and end and for the codes to settle
  task automatic wait_recalibration(input integer limit, output integer clocks);
    clocks = 0;
    while (dut.recal_request !== 1'b0 && clocks < limit) begin
      @(posedge word_clock);
      clocks += 1;
    end
    while (dut.u_zcal.busy !== 1'b1 && clocks < limit) begin
      @(posedge word_clock);
      clocks += 1;
    end
    while ((dut.u_zcal.busy !== 1'b0 || dut.u_bringup.state != dut.u_bringup.RUN || dut.stepping !== 1'b0)
           && clocks < limit) begin
      @(posedge word_clock);
      clocks += 1;
    end
  endtask

  // Wake and count word clocks to the first of four locked words without errors
  task automatic wake_up(input integer limit, output integer clocks);
    integer start, clean;

    @(posedge word_clock);
    reg_addr <= CONTROL;
    reg_wdata <= RUN;
    reg_write <= 1'b1;
    start = cycle;
    @(posedge word_clock);
    reg_write <= 1'b0;
    clean = 0;
    clocks = -1;
    while (clocks < 0 && cycle - start < limit) begin
      if (rx_lock === 1'b1 && rx_error === 1'b0) clean += 1;
      else clean = 0;
      if (clean == 4) clocks = cycle - start - 3;
      @(posedge word_clock);
    end
  endtask
