// Krivo PLL control logic on clk_logic (reference divided by 4).
module krivo_logic (
    input  logic       clk_logic,
    input  logic       clk_fb4,
    input  logic       rst_n,
    input  logic       wide,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       wr,
    output logic [7:0] rdata,
    output logic       bias_en,
    output logic [3:0] band,
    output logic [2:0] icp,
    output logic       hold,
    output logic       cp_en,
    output logic       pfd_rst,
    output logic       wide_clr,
    output logic       locked,
    output logic       lost,
    output logic       error
);

    // RESETS
    logic rst_logic_n;
    logic rst_fb_n;

    reset_synchronizer logic_reset (.clk(clk_logic), .rst_n(rst_n), .rst_sync_n(rst_logic_n));
    reset_synchronizer fb_reset    (.clk(clk_fb4),   .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // REGISTERS
    logic        enable;
    logic        restart;
    logic        manual_band;
    logic        manual_icp;
    logic [3:0]  manual_code;
    logic [2:0]  icp_code;
    logic [3:0]  state;
    logic [10:0] monitor_count;
    logic        on_frequency;
    logic        busy;
    logic        sequence_locked;
    logic        sequence_lost;
    logic        stopped;
    logic        stopped_sync;

    registers register_block (
        .clk(clk_logic), .rst_n(rst_logic_n),
        .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
        .enable(enable), .restart(restart), .manual_band(manual_band), .manual_icp(manual_icp),
        .manual_code(manual_code), .icp_code(icp_code),
        .band(band), .locked(sequence_locked && !stopped_sync),
        .lost(sequence_lost || stopped_sync), .error(error),
        .on_frequency(on_frequency), .busy(busy), .monitor_count(monitor_count), .state(state)
    );

    assign busy = state >= 4'd1 && state <= 4'd5;
    assign icp  = manual_icp ? icp_code : 3'd4;

    // SEQUENCER
    logic        search_window;
    logic        count_ready;
    logic        count_dead;
    logic [10:0] count;
    logic        run;
    logic        detect;
    logic        window_end;
    logic        lock_found;
    logic        lock_loss;
    logic        monitor_dead;

    sequencer sequence_control (
        .clk(clk_logic), .rst_n(rst_logic_n),
        .enable(enable), .restart(restart),
        .manual_band(manual_band), .manual_code(manual_code),
        .search_window(search_window),
        .count_ready(count_ready), .count_dead(count_dead), .count(count),
        .run(run), .detect(detect), .window_end(window_end),
        .lock_found(lock_found), .lock_loss(lock_loss || stopped_sync),
        .monitor_dead(monitor_dead),
        .state(state), .band(band),
        .bias_en(bias_en), .hold(hold), .cp_en(cp_en),
        .locked(sequence_locked), .lost(sequence_lost), .error(error)
    );

    assign pfd_rst = ~cp_en;

    // LOCK DETECTION
    lock_detector lock_detection (
        .clk_logic(clk_logic), .rst_n(rst_logic_n), .clk_fb4(clk_fb4), .fb_rst_n(rst_fb_n),
        .wide(wide), .wide_clr(wide_clr),
        .run(run), .detect(detect), .window_end(window_end),
        .locked(lock_found), .loss(lock_loss)
    );

    // FEEDBACK COUNTER
    // One counter serves the band search and, at all other times, the frequency monitor. The two
    // window flops never change in the same cycle (the monitor waits 16 cycles after the search and
    // the search 16 after the monitor), so their OR can cross into clk_fb4 without a glitch.
    logic searching;
    logic monitor_window;

    assign searching = state == 4'd3 || state == 4'd4;

    feedback_counter #(.WIDTH(11)) counter (
        .clk_logic(clk_logic), .rst_n(rst_logic_n), .clk_fb4(clk_fb4), .fb_rst_n(rst_fb_n),
        .window(search_window || monitor_window),
        .ready(count_ready), .dead(count_dead), .count(count)
    );

    // FREQUENCY MONITOR
    frequency_monitor monitor (
        .clk(clk_logic), .rst_n(rst_logic_n), .allowed(!searching), .window(monitor_window),
        .ready(count_ready), .dead(count_dead), .result(count),
        .count(monitor_count), .on_frequency(on_frequency), .lost_count(monitor_dead)
    );

    // REFERENCE WATCHDOG
    // lost and locked leave here without passing a clk_logic flop, so they still move when the
    // reference has stopped.
    reference_watchdog watchdog (
        .clk_logic(clk_logic), .rst_n(rst_logic_n), .clk_fb4(clk_fb4), .fb_rst_n(rst_fb_n),
        .armed(cp_en), .stopped(stopped)
    );

    synchronizer #(.WIDTH(1)) stopped_sync_stage (
        .clk(clk_logic), .rst_n(rst_logic_n), .d(stopped), .q(stopped_sync)
    );

    assign lost   = sequence_lost || stopped;
    assign locked = sequence_locked && !lost;

endmodule
