// taphase frequency calibration

module taphase_cal (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clk_osc,
    output logic [6:0] code,
    output logic       en,
    output logic       done,
    output logic       err
);

    localparam int COUNT_WIDTH = 11;
    localparam logic [COUNT_WIDTH-1:0] TARGET = COUNT_WIDTH'(320);
    localparam logic [3:0] KICK_LAST = 4'd1;
    localparam logic [3:0] SETTLE_LAST = 4'd3;
    localparam logic [3:0] WINDOW_LAST = 4'd15;

    typedef enum logic [2:0] {
        IDLE,
        KICK,
        SETTLE,
        WINDOW,
        DECIDE,
        FINISHED,
        FAILED
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        FINAL_CODE,
        FINAL_NEXT
    } phase_t;

    // clk_osc domain reset release
    logic [1:0] osc_reset_sync;
    logic       osc_rst_n;

    always_ff @(posedge clk_osc or negedge rst_n) begin
        if (!rst_n) osc_reset_sync <= 2'b00;
        else osc_reset_sync <= {osc_reset_sync[0], 1'b1};
    end

    assign osc_rst_n = osc_reset_sync[1];

    // free-running Gray counter of clk_osc edges
    logic [COUNT_WIDTH-1:0] osc_binary;
    logic [COUNT_WIDTH-1:0] osc_gray;
    logic [COUNT_WIDTH-1:0] osc_binary_next;

    assign osc_binary_next = osc_binary + 1'b1;

    always_ff @(posedge clk_osc or negedge osc_rst_n) begin
        if (!osc_rst_n) begin
            osc_binary <= '0;
            osc_gray   <= '0;
        end else begin
            osc_binary <= osc_binary_next;
            osc_gray   <= osc_binary_next ^ (osc_binary_next >> 1);
        end
    end

    // clk_ref domain reset release
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= 2'b00;
        else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];

    // synchronise the Gray count and start into clk_ref
    logic [COUNT_WIDTH-1:0] gray_meta;
    logic [COUNT_WIDTH-1:0] gray_sync;
    logic [1:0]             start_sync;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            start_sync <= 2'b00;
        end else begin
            gray_meta  <= osc_gray;
            gray_sync  <= gray_meta;
            start_sync <= {start_sync[0], start};
        end
    end

    // decode the synchronised count
    function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
        logic [COUNT_WIDTH-1:0] binary;
        binary[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
        for (int i = COUNT_WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    logic [COUNT_WIDTH-1:0] edge_count;

    assign edge_count = gray_to_binary(gray_sync);

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // search
    state_t                 state;
    phase_t                 phase;
    logic [2:0]             bit_index;
    logic [3:0]             timer;
    logic                   stalled;
    logic [COUNT_WIDTH-1:0] window_start;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_at_code;
    logic [6:0]             trial_mask;
    logic [6:0]             kept_code;

    assign trial_mask = 7'd1 << bit_index;
    assign kept_code  = (count > TARGET) ? (code & ~trial_mask) : code;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state         <= IDLE;
            phase         <= SEARCH;
            bit_index     <= 3'd6;
            timer         <= '0;
            stalled       <= 1'b0;
            window_start  <= '0;
            count         <= '0;
            count_at_code <= '0;
            code          <= 7'd64;
            en            <= 1'b0;
            done          <= 1'b0;
            err           <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync[1]) begin
                        en    <= 1'b1;
                        timer <= '0;
                        state <= SETTLE;
                    end
                end

                KICK: begin
                    if (timer == KICK_LAST) begin
                        en    <= 1'b1;
                        timer <= '0;
                        state <= SETTLE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                SETTLE: begin
                    if (timer == SETTLE_LAST) begin
                        window_start <= edge_count;
                        timer        <= '0;
                        state        <= WINDOW;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                WINDOW: begin
                    if (timer == WINDOW_LAST) begin
                        count <= edge_count - window_start;
                        state <= DECIDE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                DECIDE: begin
                    timer <= '0;
                    if (count == '0) begin
                        // Repeat the same window after a kick, and give up on a second stall.
                        if (stalled) begin
                            err   <= 1'b1;
                            state <= FAILED;
                        end else begin
                            stalled <= 1'b1;
                            en      <= 1'b0;
                            state   <= KICK;
                        end
                    end else begin
                        stalled <= 1'b0;
                        state   <= SETTLE;
                        case (phase)
                            SEARCH: begin
                                if (bit_index == 3'd0) begin
                                    code  <= kept_code;
                                    phase <= FINAL_CODE;
                                end else begin
                                    code      <= kept_code | (trial_mask >> 1);
                                    bit_index <= bit_index - 1'b1;
                                end
                            end

                            FINAL_CODE: begin
                                count_at_code <= count;
                                if (code == 7'd127) begin
                                    done  <= 1'b1;
                                    state <= FINISHED;
                                end else begin
                                    code  <= code + 1'b1;
                                    phase <= FINAL_NEXT;
                                end
                            end

                            default: begin
                                if (distance(count) >= distance(count_at_code)) code <= code - 1'b1;
                                done  <= 1'b1;
                                state <= FINISHED;
                            end
                        endcase
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
