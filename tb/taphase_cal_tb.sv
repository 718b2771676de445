// taphase_cal self-checking bench

`timescale 1ns / 1ps

module taphase_cal_tb;

    localparam int TIMEOUT_CYCLES = 600;
    localparam int BENCH_CYCLES = 20000;
    localparam real WINDOW_US = 16.0;
    localparam real TARGET_COUNT = 320.0;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       clk_osc = 1'b0;
    logic [6:0] code;
    logic       en;
    logic       done;
    logic       err;

    taphase_cal dut (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (start),
        .clk_osc(clk_osc),
        .code   (code),
        .en     (en),
        .done   (done),
        .err    (err)
    );

    // reference clock, 1 MHz
    always #500.0 clk_ref = ~clk_ref;

    // ring model
    real f64_mhz = 20.0;
    real startup_ns = 500.0;
    bit  ring_dead = 1'b0;
    bit  tie_part = 1'b0;
    int  stops_left = 0;
    int  stop_after_changes = 0;
    bit  stopped = 1'b0;
    int  kick_count = 0;
    int  en_falls = 0;
    int  changes_since_kick = 0;
    real en_rise_ns = 0.0;
    real en_fall_ns = 0.0;
    real shortest_kick_ns = 1.0e9;
    real longest_kick_ns = 0.0;
    real code_change_ns = 0.0;
    real shortest_step_ns = 1.0e9;
    int  first_decision = -1;

    // A tie part counts exactly 319 at code 64 and 321 at code 65.
    function automatic real ring_mhz(input int trial);
        if (tie_part && trial == 64) return 19.9375;
        if (tie_part && trial == 65) return 20.0625;
        return f64_mhz * (74.0 + trial) / 138.0;
    endfunction

    always @(posedge en) begin
        kick_count++;
        changes_since_kick = 0;
        stopped = 1'b0;
        en_rise_ns = $realtime;
        if (en_falls > 0 && rst_n === 1'b1) begin
            if ($realtime - en_fall_ns < shortest_kick_ns) shortest_kick_ns = $realtime - en_fall_ns;
            if ($realtime - en_fall_ns > longest_kick_ns) longest_kick_ns = $realtime - en_fall_ns;
        end
        code_change_ns = $realtime;
    end

    always @(negedge en) begin
        if (rst_n === 1'b1) begin
            en_falls++;
            en_fall_ns = $realtime;
        end
    end

    // Each code change ends a window, so it also sees the time the window took.
    always @(code) begin
        changes_since_kick++;
        if (en === 1'b1 && rst_n === 1'b1) begin
            if ($realtime - code_change_ns < shortest_step_ns) shortest_step_ns = $realtime - code_change_ns;
            code_change_ns = $realtime;
        end
        if (changes_since_kick == 1 && en_falls == 0 && en === 1'b1) first_decision = code;
        if (stops_left > 0 && en === 1'b1 && changes_since_kick >= stop_after_changes) begin
            stopped = 1'b1;
            stops_left--;
        end
    end

    initial begin : ring
        int  kick;
        real next_edge_ns;
        forever begin
            wait (en === 1'b1);
            kick = kick_count;
            if (en_rise_ns + startup_ns > $realtime) #(en_rise_ns + startup_ns - $realtime);
            if (!ring_dead) begin
                next_edge_ns = $realtime;
                while (en === 1'b1 && kick == kick_count && !stopped) begin
                    next_edge_ns += 500.0 / ring_mhz(code);
                    #(next_edge_ns - $realtime);
                    if (en === 1'b1 && kick == kick_count && !stopped) clk_osc = ~clk_osc;
                end
                clk_osc = 1'b0;
            end
            wait (en !== 1'b1 || kick != kick_count);
        end
    end

    // checks
    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            $display("PASS %s", what);
        end else begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // Each window counts floor or ceil of f x 16 us, so the search can end at either
    // neighbour of 320 counts where those counts can tie.
    function automatic bit quantised_pick(input int low, input int high, input bit pick_high);
        real count_low, count_high;
        int  near_low, far_low, near_high, far_high;
        count_low  = ring_mhz(low) * WINDOW_US;
        count_high = ring_mhz(high) * WINDOW_US;
        near_low  = int'($floor(abs_real(TARGET_COUNT - count_low)));
        far_low   = int'($ceil(abs_real(TARGET_COUNT - count_low)));
        near_high = int'($floor(abs_real(TARGET_COUNT - count_high)));
        far_high  = int'($ceil(abs_real(TARGET_COUNT - count_high)));
        if (pick_high) return near_high < far_low;
        return near_low <= far_high;
    endfunction

    function automatic real abs_real(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic bit code_allowed(input int chosen);
        int last_kept;
        bit allowed;
        last_kept = 0;
        for (int trial = 0; trial < 128; trial++) begin
            if (ring_mhz(trial) * WINDOW_US <= TARGET_COUNT) last_kept = trial;
        end
        allowed = 1'b0;

        // search result, and the code above it where its count can read 320
        for (int result = last_kept; result <= last_kept + 1 && result < 128; result++) begin
            if (result == last_kept || ring_mhz(result) * WINDOW_US < TARGET_COUNT + 1.0) begin
                if (result == 127) begin
                    allowed |= (chosen == 127);
                end else begin
                    allowed |= (chosen == result) && quantised_pick(result, result + 1, 1'b0);
                    allowed |= (chosen == result + 1) && quantised_pick(result, result + 1, 1'b1);
                end
            end
        end
        return allowed;
    endfunction

    function automatic int nearest_code();
        int  best;
        real best_distance;
        best = 0;
        best_distance = 1.0e9;
        for (int trial = 0; trial < 128; trial++) begin
            if (abs_real(ring_mhz(trial) * WINDOW_US - TARGET_COUNT) < best_distance) begin
                best = trial;
                best_distance = abs_real(ring_mhz(trial) * WINDOW_US - TARGET_COUNT);
            end
        end
        return best;
    endfunction

    // reset, start, wait for done or err
    int cycles;

    task automatic reset_part();
        #3.7 rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #211.3 rst_n = 1'b1;
        repeat (3) @(posedge clk_ref);
    endtask

    task automatic start_part();
        #137.9 start = 1'b1;
        repeat (3) @(posedge clk_ref);
        #41.0 start = 1'b0;
    endtask

    task automatic wait_end();
        cycles = 0;
        while (done !== 1'b1 && err !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk_ref);
            cycles++;
        end
        repeat (5) @(posedge clk_ref);
    endtask

    task automatic configure(input real f64, input real startup);
        f64_mhz = f64;
        startup_ns = startup;
        ring_dead = 1'b0;
        tie_part = 1'b0;
        stops_left = 0;
        en_falls = 0;
        first_decision = -1;
        shortest_kick_ns = 1.0e9;
        longest_kick_ns = 0.0;
        shortest_step_ns = 1.0e9;
    endtask

    task automatic check_code(input string name);
        int expected;
        expected = nearest_code();
        $display("%s: f64 %0.4f MHz, code %0d (%0.4f MHz), nearest %0d, %0d clk_ref cycles",
                 name, f64_mhz, code, ring_mhz(code), expected, cycles);
        check(done === 1'b1 && err === 1'b0, $sformatf("%s: done and no err", name));
        check(en === 1'b1, $sformatf("%s: en high after calibration", name));
        check(code_allowed(code), $sformatf("%s: code %0d, nearest by the law %0d", name, code, expected));
        check(shortest_step_ns >= 20.0e3 - 1.0,
              $sformatf("%s: at least 20 clk_ref cycles a trial code (%0.0f ns)", name, shortest_step_ns));

        // first decision, where code 64 counts clearly on one side of 320
        if ($ceil(ring_mhz(64) * WINDOW_US) <= TARGET_COUNT) begin
            check(first_decision == 96, $sformatf("%s: bit 6 kept (next trial %0d)", name, first_decision));
        end else if ($floor(ring_mhz(64) * WINDOW_US) > TARGET_COUNT) begin
            check(first_decision == 32, $sformatf("%s: bit 6 dropped (next trial %0d)", name, first_decision));
        end
    endtask

    task automatic check_kick(input string name);
        check(shortest_kick_ns >= 2.0e3 - 1.0 && longest_kick_ns <= 2.0e3 + 1.0,
              $sformatf("%s: en low for two clk_ref cycles a kick (%0.0f to %0.0f ns)", name,
                        shortest_kick_ns, longest_kick_ns));
    endtask

    task automatic calibrate(input string name);
        reset_part();
        check(code === 7'd64 && en === 1'b0 && done === 1'b0 && err === 1'b0,
              $sformatf("%s: code 64, en, done and err low after reset", name));
        start_part();
        wait_end();
        check_code(name);
    endtask

    // cases
    real parts_mhz[] = '{16.0, 17.0, 18.0, 19.0, 20.0, 21.0, 22.0, 24.0, 25.0, 27.0, 28.0, 29.0};
    real startups_ns[] = '{300.0, 397.3, 494.6, 591.9, 689.2, 786.5, 883.8, 981.1};

    initial begin
        $display("taphase_cal bench: parts across the code range");
        foreach (parts_mhz[index]) begin
            configure(parts_mhz[index], 300.0 + 61.3 * index);
            calibrate($sformatf("part %0.1f MHz", parts_mhz[index]));
        end

        $display("taphase_cal bench: 21 MHz part whose ring starts late");
        configure(21.0, 900.0);
        calibrate("late start 21 MHz");

        $display("taphase_cal bench: 20.25 MHz part whose ring starts 1.4 us after en");
        configure(20.25, 1400.0);
        calibrate("late start 20.25 MHz");

        $display("taphase_cal bench: code above the search result nearer");
        configure(25.875, 377.7);
        calibrate("318 and 321 counts");
        check(code === 7'd33, "318 and 321 counts: code 33 taken");

        $display("taphase_cal bench: tie between code 64 and code 65");
        configure(20.0, 433.1);
        tie_part = 1'b1;
        calibrate("tie at 319 and 321 counts");
        check(code === 7'd64, "tie at 319 and 321 counts: code 64 kept");

        $display("taphase_cal bench: ring that never starts");
        configure(20.0, 500.0);
        ring_dead = 1'b1;
        reset_part();
        start_part();
        wait_end();
        $display("dead ring: err %b, done %b, en %b, code %0d, %0d clk_ref cycles", err, done, en, code,
                 cycles);
        check(err === 1'b1, "dead ring: err rises");
        check(done === 1'b0, "dead ring: done stays low");
        check(en_falls == 1, $sformatf("dead ring: one kick (en fell %0d times)", en_falls));
        check_kick("dead ring");
        repeat (40) @(posedge clk_ref);
        check(err === 1'b1 && done === 1'b0, "dead ring: err holds");

        $display("taphase_cal bench: ring that stops after the second window");
        configure(18.0, 650.0);
        stop_after_changes = 2;
        stops_left = 1;
        calibrate("stop and restart");
        check(en_falls == 1, $sformatf("stop and restart: one kick (en fell %0d times)", en_falls));
        check_kick("stop and restart");

        $display("taphase_cal bench: ring that stops twice, three windows apart");
        configure(24.0, 520.0);
        stop_after_changes = 3;
        stops_left = 2;
        calibrate("two stops");
        check(en_falls == 2, $sformatf("two stops: two kicks (en fell %0d times)", en_falls));
        check_kick("two stops");

        $display("taphase_cal bench: reset in mid-search");
        configure(27.0, 450.0);
        reset_part();
        start_part();
        cycles = 0;
        while (changes_since_kick < 3 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk_ref);
            cycles++;
        end
        check(changes_since_kick >= 3, "mid-search reset: search under way");
        #(2.3e3);
        rst_n = 1'b0;
        #1.0;
        check(code === 7'd64 && en === 1'b0 && done === 1'b0 && err === 1'b0,
              "mid-search reset: outputs at their reset values");
        repeat (2) @(posedge clk_ref);
        #173.0 rst_n = 1'b1;
        repeat (3) @(posedge clk_ref);
        start_part();
        wait_end();
        check_code("mid-search reset");

        $display("taphase_cal bench: done holds while start toggles");
        start_part();
        repeat (60) @(posedge clk_ref);
        check(done === 1'b1 && en === 1'b1 && code_allowed(code), "after done: code and done hold");

        $display("taphase_cal bench: unrelated clock phases");
        foreach (startups_ns[index]) begin
            configure(10.0 * $sqrt(5.0), startups_ns[index]);
            calibrate($sformatf("10 sqrt(5) MHz, start-up %0.1f ns", startup_ns));
        end
        foreach (startups_ns[index]) begin
            configure(7.0 * 3.14159265358979, 1281.0 - startups_ns[index]);
            calibrate($sformatf("7 pi MHz, start-up %0.1f ns", startup_ns));
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        repeat (BENCH_CYCLES) @(posedge clk_ref);
        check(1'b0, $sformatf("bench finished within %0d clk_ref cycles", BENCH_CYCLES));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
