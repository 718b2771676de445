// taphase_cal reset test

`timescale 1ns / 1ps

module taphase_cal_reset_tb;

    logic       clk_ref;
    logic       rst_n;
    logic       start;
    logic       clk_osc;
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

    bit clocks_on = 1'b0;
    bit osc_on = 1'b1;

    always #500.0 if (clocks_on) clk_ref = (clk_ref === 1'b1) ? 1'b0 : 1'b1;
    always #23.3 if (clocks_on && osc_on) clk_osc = (clk_osc === 1'b1) ? 1'b0 : 1'b1;

    // outputs seen with an unknown bit since reset
    bit [3:0] unknown = 4'b0;

    task automatic sample(input string when);
        bit [3:0] now;
        now = {$isunknown(code), $isunknown(en), $isunknown(done), $isunknown(err)};
        if (now != 4'b0) begin
            $display("%s: unknown bits in code %b, en %b, done %b, err %b", when, code, en, done, err);
        end
        unknown |= now;
    endtask

    initial begin
        $display("reset test: inputs unknown, then rst_n low");
        #200.0 rst_n = 1'b0;
        #50.0 sample("in reset, clocks and start unknown");

        $display("reset test: clocks start, start still unknown");
        clocks_on = 1'b1;
        repeat (4) @(posedge clk_ref);
        sample("in reset, clocks running");

        $display("reset test: release and idle");
        start = 1'b0;
        #137.0 rst_n = 1'b1;
        repeat (6) begin
            @(negedge clk_ref);
            sample("idle after reset");
        end

        $display("reset test: calibration, clk_osc stopped for the first window");
        osc_on = 1'b0;
        start = 1'b1;
        repeat (25) begin
            @(negedge clk_ref);
            sample("calibration, clk_osc stopped");
        end
        osc_on = 1'b1;
        repeat (250) begin
            @(negedge clk_ref);
            sample("calibration after reset");
        end
        $display("reset test: code %0d, en %b, done %b, err %b", code, en, done, err);

        $display("unknown outputs: code %0d, en %0d, done %0d, err %0d", unknown[3], unknown[2],
                 unknown[1], unknown[0]);
        $display("reset_unknown = %0d", $countones(unknown));
        $finish;
    end

endmodule
