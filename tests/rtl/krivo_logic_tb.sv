`timescale 1ns / 1fs

module krivo_logic_tb;

    // CLOCKS AND MODEL STATE
    logic       clk_logic = 1'b0;
    logic       ref_clk   = 1'b0;
    logic       clk_fb4   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       wide      = 1'b0;
    logic [3:0] addr      = 4'd0;
    logic [7:0] wdata     = 8'd0;
    logic       wr        = 1'b0;

    logic [7:0] rdata;
    logic       bias_en, hold, cp_en, pfd_rst, wide_clr, locked, lost, error;
    logic [3:0] band;
    logic [2:0] icp;

    real logic_period = 20.0;     // ns, reference divided by 4
    real band_top     = 6.55e9;   // band 0 at vmid
    real band_step    = 64.0e6;
    real reach        = 75.0e6;   // either side of vmid within the vctrl range
    real pinned       = 0.0;      // forced frequency after lock, 0 for none
    real f_vco;
    bit  ref_running  = 1'b1;
    bit  fb_running   = 1'b1;
    bit  aligned      = 1'b0;     // clk_fb4 edges on clk_logic edges with a few ps of dither
    bit  alternating  = 1'b0;     // with aligned, the dither turns sides on every cycle
    int  seed         = 7;

    krivo_logic dut (.*);

    // REFERENCE
    always begin
        if (ref_running) begin
            #(logic_period / 8.0) ref_clk = ~ref_clk;
        end else begin
            @(ref_running);
        end
    end

    bit divider = 1'b0;
    always @(posedge ref_clk) begin
        divider <= ~divider;
        if (divider)
            clk_logic <= ~clk_logic;
    end

    // OSCILLATOR
    function automatic real target();
        return 120.0e9 / logic_period;
    endfunction

    function automatic real band_frequency(input int code);
        return band_top - code * band_step;
    endfunction

    function automatic bit reachable();
        real offset;
        offset = target() - band_frequency(band);
        return offset <= reach && offset >= -reach;
    endfunction

    function automatic real frequency();
        if (pinned != 0.0)
            return pinned;
        if (hold)
            return band_frequency(band);
        if (!ref_running)
            return band_frequency(band) - reach;
        if (reachable())
            return target();
        if (target() > band_frequency(band))
            return band_frequency(band) + reach;
        return band_frequency(band) - reach;
    endfunction

    // The aligned mode places each clk_fb4 rise within 3 ps of a clk_logic rise, on either side.
    real nominal;
    real dither = 0.002;
    always begin
        if (!fb_running) begin
            @(fb_running);
        end else if (aligned) begin
            @(posedge clk_logic);
            nominal = $realtime;
            while (aligned && fb_running) begin
                nominal = nominal + logic_period;
                if (alternating)
                    dither = -dither;
                else
                    dither = -0.003 + 0.000001 * $dist_uniform(seed, 0, 5999);
                #(nominal + dither - $realtime);
                clk_fb4 = 1'b1;
                #(logic_period / 2.0) clk_fb4 = 1'b0;
            end
        end else begin
            f_vco = frequency();
            #(60.0e9 / f_vco) clk_fb4 = ~clk_fb4;
        end
    end

    // PHASE WINDOW FLAG
    always @(posedge ref_clk or posedge wide_clr)
        if (wide_clr)
            wide <= 1'b0;
        else if (!pfd_rst && (pinned != 0.0 || !fb_running || !reachable()))
            wide <= 1'b1;

    // CYCLE COUNT
    int cycle = 0;
    always @(posedge clk_logic) cycle <= cycle + 1;

    // CHECKS
    int failures = 0;
    int checks   = 0;
    string case_name;
    int case_failures;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("  FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
    endtask

    task automatic end_case();
        $display("%s %s", case_failures == 0 ? "PASS" : "FAIL", case_name);
    endtask

    // REGISTER PORT
    task automatic write_register(input logic [3:0] a, input logic [7:0] d);
        @(negedge clk_logic);
        addr  = a;
        wdata = d;
        wr    = 1'b1;
        @(negedge clk_logic);
        wr    = 1'b0;
    endtask

    // rdata is taken at the clk_logic edge that ends the address cycle, as a host flop would.
    task automatic read_register(input logic [3:0] a, output logic [7:0] d);
        @(negedge clk_logic);
        addr = a;
        @(posedge clk_logic);
        d = rdata;
    endtask

    // START AND WAIT
    task automatic cold_start();
        ref_running = 1'b1;
        fb_running  = 1'b1;
        aligned     = 1'b0;
        alternating = 1'b0;
        pinned      = 0.0;
        rst_n       = 1'b0;
        addr        = 4'd0;
        wr          = 1'b0;
        repeat (4) @(posedge clk_logic);
        #1 rst_n = 1'b1;
    endtask

    int bias_cycle, dynbias_cycle, search_cycle, close_cycle, detect_cycle, lock_cycle;

    // Records the cycle at which each phase is entered, and stops at lock or after a count.
    task automatic run_sequence(input int limit);
        int start;
        bias_cycle    = -1;
        dynbias_cycle = -1;
        search_cycle  = -1;
        close_cycle   = -1;
        detect_cycle  = -1;
        lock_cycle    = -1;
        start = cycle;
        while (cycle - start < limit && lock_cycle < 0) begin
            @(posedge clk_logic);
            if (dut.state == 4'd1 && dut.sequence_control.timer == 0) bias_cycle = cycle;
            if (dynbias_cycle < 0 && dut.state == 4'd2) dynbias_cycle = cycle;
            if (search_cycle < 0 && dut.state == 4'd3)  search_cycle = cycle;
            if (close_cycle < 0 && !hold && bias_en)    close_cycle = cycle;
            if (detect_cycle < 0 && dut.state == 4'd6)  detect_cycle = cycle;
            if (locked)                                 lock_cycle = cycle;
        end
    endtask

    function automatic int nearest_band();
        int best;
        real best_offset, offset;
        best = 0;
        best_offset = 1.0e12;
        for (int code = 0; code < 16; code++) begin
            offset = band_frequency(code) - target();
            if (offset < 0.0) offset = -offset;
            if (offset < best_offset) begin
                best = code;
                best_offset = offset;
            end
        end
        return best;
    endfunction

    task automatic hold_for(input int cycles, output bit stayed);
        stayed = 1'b1;
        repeat (cycles) begin
            @(posedge clk_logic);
            if (!locked || lost) stayed = 1'b0;
        end
    endtask

    // CASES
    logic [7:0] value;
    bit         stayed;
    bit         ever_locked;
    int         lost_cycle;
    real        lost_time;
    logic [9:0] low_difference, high_difference;

    initial begin
        // Cold start on a band grid that leaves 6 GHz inside the range
        begin_case("cold_start_mid_band");
        band_top = 6.55e9;
        cold_start();
        run_sequence(2000);
        $display("  bias %0d, search %0d, close %0d, detect %0d, lock %0d, band %0d, error %0d",
                 bias_cycle, search_cycle - bias_cycle, close_cycle - bias_cycle,
                 detect_cycle - bias_cycle, lock_cycle - bias_cycle, band, error);
        check(dynbias_cycle - bias_cycle == 64, "bias settle takes 64 cycles");
        check(search_cycle - dynbias_cycle == 192, "dynamic-bias settle takes 192 cycles");
        check(close_cycle - bias_cycle >= 1344 && close_cycle - bias_cycle <= 1352,
              "loop closes within 8 cycles of the fourth window");
        check(detect_cycle - bias_cycle == 1408, "lock detection starts 64 cycles after the search");
        check(lock_cycle - bias_cycle >= 1536 && lock_cycle - bias_cycle <= 1538,
              "lock is declared after two windows, by cycle 1536");
        check(band == nearest_band() && band == 4'd9, "band 9 is the nearer of 8 and 9");
        check(!error && !lost, "no error or loss");
        read_register(4'h1, value);
        check(value == 8'd9, "BAND reads the found code");
        read_register(4'h3, value);
        check(value[0] && !value[1] && !value[2] && !value[4], "STATUS reads locked, not busy");
        end_case();

        begin_case("band_edge");
        band_top = 6.0e9 + 32.0e6 + 8 * 64.0e6;
        cold_start();
        run_sequence(2000);
        $display("  band %0d, lock %0d, error %0d", band, lock_cycle - bias_cycle, error);
        check(band == 4'd8 || band == 4'd9, "either band beside 6 GHz");
        check(lock_cycle > 0 && !error, "locked with no error");
        end_case();

        begin_case("code_0");
        band_top = 6.010e9;
        cold_start();
        run_sequence(2300);
        $display("  band %0d, close %0d, lock %0d, error %0d", band, close_cycle - bias_cycle,
                 lock_cycle - bias_cycle, error);
        check(band == 4'd0, "band 0 after the extra count");
        check(close_cycle - bias_cycle >= 1616 && close_cycle - bias_cycle <= 1624,
              "the extra count adds 272 cycles");
        check(lock_cycle - bias_cycle >= 1808 && lock_cycle - bias_cycle <= 1810,
              "lock by cycle 1808");
        check(!error, "no error");
        end_case();

        begin_case("code_0_from_above");
        band_top = 5.990e9;
        cold_start();
        run_sequence(2300);
        $display("  band %0d, lock %0d, error %0d", band, lock_cycle - bias_cycle, error);
        check(band == 4'd0 && lock_cycle > 0 && !error, "band 0 below 6 GHz is kept and locks");
        end_case();

        begin_case("code_15");
        band_top = 6.010e9 + 15 * 64.0e6;
        cold_start();
        run_sequence(2000);
        $display("  band %0d, lock %0d, error %0d", band, lock_cycle - bias_cycle, error);
        check(band == 4'd15 && lock_cycle > 0 && !error, "band 15 locks with no error");
        check(lock_cycle - bias_cycle <= 1538, "no extra count");
        end_case();

        // A grid of 100 MHz steps leaves the best band 47 MHz (2.0 counts) away
        begin_case("two_counts_off");
        band_step = 100.0e6;
        band_top  = 6.0e9 + 46.9e6 + 8 * 100.0e6;
        cold_start();
        run_sequence(2400);
        repeat (16 * 64 + 64) @(posedge clk_logic);
        $display("  band %0d, locked %0d, error %0d", band, locked, error);
        check(locked || error, "ends locked or with the error bit");
        end_case();

        begin_case("three_counts_off_beyond_reach");
        band_step = 180.0e6;
        band_top  = 6.0e9 + 90.0e6 + 8 * 180.0e6;
        cold_start();
        ever_locked = 1'b0;
        repeat (1600 + 17 * 64) begin
            @(posedge clk_logic);
            if (locked) ever_locked = 1'b1;
        end
        $display("  band %0d, locked %0d, error %0d", band, ever_locked, error);
        check(error, "error bit raised");
        check(!ever_locked, "lock never declared on a loop railed 15 MHz off");
        band_step = 64.0e6;
        end_case();

        begin_case("impossible_reference_high");
        band_top     = 6.55e9;
        logic_period = 20.0 * 200.0 / 240.0;
        cold_start();
        ever_locked = 1'b0;
        repeat (1900 + 17 * 64) begin
            @(posedge clk_logic);
            if (locked) ever_locked = 1'b1;
        end
        $display("  band %0d, error %0d, state %0d", band, error, dut.state);
        check(error, "error bit raised");
        check(!ever_locked, "lock never declared");
        end_case();

        begin_case("impossible_reference_low");
        logic_period = 20.0 * 200.0 / 170.0;
        cold_start();
        ever_locked = 1'b0;
        repeat (1700 + 17 * 64) begin
            @(posedge clk_logic);
            if (locked) ever_locked = 1'b1;
        end
        $display("  band %0d, error %0d", band, error);
        check(error && band == 4'd15, "error bit raised on band 15");
        check(!ever_locked, "lock never declared");
        logic_period = 20.0;
        end_case();

        begin_case("feedback_stopped_in_search");
        cold_start();
        wait (dut.state == 4'd3);
        fb_running = 1'b0;
        lost_cycle = cycle;
        run_sequence(2000);
        ever_locked = 1'b0;
        repeat (17 * 64) begin
            @(posedge clk_logic);
            if (locked) ever_locked = 1'b1;
        end
        $display("  close %0d cycles after the search began, state %0d, error %0d, locked %0d",
                 close_cycle - lost_cycle, dut.state, error, locked);
        check(close_cycle - lost_cycle <= 1088 + 272 + 10 && dut.state == 4'd6,
              "search and extra count kept their timing, and the sequence went on");
        check(error && !ever_locked && lock_cycle < 0, "error bit raised and no lock");
        read_register(4'h3, value);
        check(!value[4], "not busy");
        end_case();

        begin_case("feedback_stopped_after_lock");
        cold_start();
        run_sequence(2000);
        check(lock_cycle > 0, "locked first");
        fb_running = 1'b0;
        lost_cycle = cycle;
        while (!lost && cycle - lost_cycle < 1200) @(posedge clk_logic);
        $display("  lost after %0d cycles, locked %0d", cycle - lost_cycle, locked);
        check(lost && !locked, "lost raised and locked cleared");
        repeat (1100) @(posedge clk_logic);
        read_register(4'h3, value);
        check(value[1] && !value[3], "STATUS lost, not on frequency");
        end_case();

        begin_case("reference_stopped_after_lock");
        cold_start();
        run_sequence(2000);
        check(lock_cycle > 0, "locked first");
        @(negedge clk_logic);
        ref_running = 1'b0;
        lost_time = $realtime;
        fork
            wait (lost);
            #1000;
        join_any
        disable fork;
        #0.1;
        $display("  lost after %0.1f ns, locked %0d", $realtime - lost_time, locked);
        check(lost && $realtime - lost_time < 1000.0, "lost within 1 us");
        check(!locked, "locked pin cleared");
        ref_running = 1'b1;
        repeat (10) @(posedge clk_logic);
        check(lost, "lost stays set when the reference returns");
        end_case();

        // Lock must be declared and held with every capture of the Gray count dithered
        begin_case("aligned_clocks");
        cold_start();
        wait (!hold && bias_en);
        aligned = 1'b1;
        lost_cycle = cycle;
        run_sequence(400);
        check(lock_cycle > 0, "lock declared");
        low_difference  = dut.lock_detection.difference;
        high_difference = low_difference;
        stayed = 1'b1;
        repeat (5000) begin
            @(posedge clk_logic);
            if (!locked || lost) stayed = 1'b0;
            if (dut.lock_detection.difference < low_difference)
                low_difference = dut.lock_detection.difference;
            if (dut.lock_detection.difference > high_difference)
                high_difference = dut.lock_detection.difference;
        end
        $display("  lock %0d cycles after loop close, held %0d, difference %0d to %0d",
                 lock_cycle - lost_cycle, stayed, low_difference, high_difference);
        check(high_difference == low_difference + 1, "the capture dithered between two values");
        check(stayed, "held 100 us with no loss");
        aligned = 1'b0;
        end_case();

        // The capture order of the two clocks turns on every cycle, which a watchdog sampling a
        // clk_logic toggle at clk_fb4 would read as a stopped reference
        begin_case("alternating_capture");
        cold_start();
        wait (!hold && bias_en);
        aligned     = 1'b1;
        alternating = 1'b1;
        lost_cycle  = cycle;
        run_sequence(400);
        check(lock_cycle > 0, "lock declared");
        hold_for(5000, stayed);
        $display("  lock %0d cycles after loop close, held %0d", lock_cycle - lost_cycle, stayed);
        check(stayed, "held 100 us with no loss");
        end_case();

        begin_case("pinned_one_percent_high");
        cold_start();
        run_sequence(2000);
        pinned = 1.01 * target();
        lost_cycle = cycle;
        while (!lost && cycle - lost_cycle < 2000) @(posedge clk_logic);
        $display("  lost after %0d cycles", cycle - lost_cycle);
        check(lost && !locked && cycle - lost_cycle < 2000, "lost within 40 us");
        end_case();

        begin_case("pinned_tenth_percent_low");
        cold_start();
        run_sequence(2000);
        pinned = 0.999 * target();
        lost_cycle = cycle;
        while (!lost && cycle - lost_cycle < 2000) @(posedge clk_logic);
        $display("  lost after %0d cycles", cycle - lost_cycle);
        check(lost && !locked && cycle - lost_cycle < 2000, "lost within 40 us");
        end_case();

        begin_case("true_lock_held");
        cold_start();
        run_sequence(2000);
        hold_for(10000, stayed);
        read_register(4'h3, value);
        check(stayed && value[3], "held 200 us and on frequency");
        end_case();

        band_grid_sweep();
        reference_sweep();
        monitor_case();
        register_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "%0d failed checks", failures);
        $finish;
    end

    // SWEEPS
    // Runs a cold start until lock, or until the lock timeout has passed, and checks the outcome
    // against the count distance of the best band: error above 3 counts, lock and no error below 1.
    task automatic cold_start_outcome();
        real distance, best;
        bit  seen_lock;
        best = 1.0e9;
        for (int code = 0; code < 16; code++) begin
            distance = 256.0 * band_frequency(code) / target() - 256.0;
            if (distance < 0.0) distance = -distance;
            if (distance < best) best = distance;
        end
        cold_start();
        seen_lock = 1'b0;
        for (int k = 0; k < 1900 + 18 * 64 && !seen_lock; k++) begin
            @(posedge clk_logic);
            seen_lock = locked;
        end
        $display("  target %0.4f GHz, best band %0.2f counts off: band %0d, locked %0d, error %0d",
                 target() / 1.0e9, best, band, seen_lock, error);
        check(seen_lock || error, "ends locked or with the error bit");
        if (best > 3.0)
            check(error && !seen_lock, "error and no lock far from every band");
        if (best < 1.0)
            check(seen_lock && !error, "lock and no error near a band");
    endtask

    task automatic band_grid_sweep();
        begin_case("band_grid_sweep");
        for (int k = 0; k < 8; k++) begin
            band_top = 6.0e9 + 8 * 64.0e6 + k * 8.0e6;
            cold_start_outcome();
            check(band_frequency(band) - target() < 56.0e6
                  && target() - band_frequency(band) < 56.0e6, "band within 56 MHz of 6 GHz");
        end
        band_top = 6.55e9;
        end_case();
    endtask

    task automatic reference_sweep();
        begin_case("reference_sweep");
        for (int reference = 170; reference <= 240; reference += 10) begin
            logic_period = 20.0 * 200.0 / reference;
            cold_start_outcome();
        end
        logic_period = 20.0;
        end_case();
    endtask

    // MONITOR BYTES ACROSS A WINDOW END
    // The count is made to alternate between 0x3FF and 0x400, and the pair is read back to back
    // so that the update falls between the two reads.
    task automatic monitor_case();
        logic [7:0]  low_byte, high_byte;
        logic [10:0] at_low, at_high;
        int torn, straddles;
        begin_case("monitor_read_across_update");
        cold_start();
        run_sequence(2000);
        pinned = 6.0e9 * 1023.5 / 1024.0;
        torn = 0;
        straddles = 0;
        repeat (12) begin
            wait (dut.monitor.ready);
            repeat (1000) @(posedge clk_logic);
            for (int k = 0; k < 30; k++) begin
                read_register(4'h4, low_byte);
                at_low = dut.monitor_count;
                read_register(4'h5, high_byte);
                at_high = dut.monitor_count;
                if ({high_byte[2:0], low_byte} != at_low) torn++;
                if (at_low[11:8] != at_high[11:8]) straddles++;
            end
        end
        $display("  pairs read across a byte carry %0d, torn pairs %0d", straddles, torn);
        check(straddles > 0, "some pairs were read across a byte carry");
        check(torn == 0, "every pair matches the count at the low read");
        pinned = 0.0;
        end_case();
    endtask

    // REGISTER PORT
    task automatic register_case();
        begin_case("registers");
        cold_start();
        repeat (4) @(posedge clk_logic);
        read_register(4'h0, value);
        check(value == 8'h01, "CTRL resets to enable");
        read_register(4'h2, value);
        check(value == 8'h04 && icp == 3'd4, "ICP resets to 4");
        write_register(4'h2, 8'h06);
        @(posedge clk_logic);
        check(icp == 3'd4, "icp ignores ICP without manual icp");
        write_register(4'h0, 8'h09);
        @(posedge clk_logic);
        check(icp == 3'd6, "manual icp drives the code");
        write_register(4'h2, 8'h02);
        read_register(4'h2, value);
        check(value == 8'h02 && icp == 3'd2, "ICP write and read");

        write_register(4'h1, 8'h09);
        write_register(4'h0, 8'h07);
        run_sequence(600);
        $display("  manual band %0d, close %0d, lock %0d", band, close_cycle - bias_cycle,
                 lock_cycle - bias_cycle);
        check(band == 4'd9, "manual band applied");
        check(close_cycle - bias_cycle == 257, "search skipped, hold released one cycle after CLOSE");
        check(lock_cycle > 0, "locked on the manual band");
        read_register(4'h0, value);
        check(value == 8'h05, "restart reads back as zero");
        read_register(4'h6, value);
        check(value == 8'h07, "STATE reads the locked phase");

        write_register(4'h0, 8'h03);
        repeat (2) @(posedge clk_logic);
        $display("  after restart: state %0d, locked %0d", dut.state, locked);
        check(!locked && dut.state == 4'd1, "restart returns to bias settle");
        run_sequence(2000);
        check(band == 4'd9 && lock_cycle > 0, "searched band after restart");

        write_register(4'h0, 8'h00);
        repeat (4) @(posedge clk_logic);
        check(!bias_en && !locked && hold && !cp_en && pfd_rst, "enable low stops the PLL");
        read_register(4'h6, value);
        check(value == 8'h00, "STATE reads off");
        read_register(4'h9, value);
        check(value == 8'h00, "unused address reads zero");
        end_case();
    endtask

endmodule
