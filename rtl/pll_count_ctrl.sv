// Count window and read-out

module pll_count_ctrl #(
    parameter int unsigned SHORT_SETTLE = 4,
    parameter int unsigned SHORT_WINDOW = 16,
    parameter int unsigned LONG_SETTLE  = 8,
    parameter int unsigned LONG_WINDOW  = 64,
    parameter int unsigned DRAIN_LIMIT  = 16,
    parameter int unsigned ATTEMPTS     = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        long_window,
    input  logic        abort,
    input  logic        running,
    input  logic [11:0] count_bus,
    output logic        run,
    output logic        done,
    output logic        failed,
    output logic [11:0] count
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        DRAIN
    } step_t;

    step_t      step;
    logic       long_q;
    logic       seen;
    logic [6:0] timer;
    logic [1:0] attempt;
    logic [6:0] settle_end;
    logic [6:0] window_end;
    logic       stopped;
    logic       count_ready;
    logic       attempt_failed;

    assign settle_end = long_q ? 7'(LONG_SETTLE - 1) : 7'(SHORT_SETTLE - 1);
    assign window_end = long_q ? 7'(LONG_WINDOW - 1) : 7'(SHORT_WINDOW - 1);

    // A counter that never started, or whose clock stopped, leaves a stale bus or a running
    // flag stuck high. Both end the attempt as if it had counted zero.
    assign stopped        = seen && !running;
    assign count_ready    = step == DRAIN && stopped && count_bus != '0;
    assign attempt_failed = (step == DRAIN && (stopped || timer == 7'(DRAIN_LIMIT - 1)))
                            || (step == SETTLE && timer == settle_end + 7'(DRAIN_LIMIT));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step    <= IDLE;
            long_q  <= 1'b0;
            seen    <= 1'b0;
            timer   <= '0;
            attempt <= '0;
            run     <= 1'b0;
            done    <= 1'b0;
            failed  <= 1'b0;
            count   <= '0;
        end else begin
            done   <= 1'b0;
            failed <= 1'b0;

            if (abort) begin
                step <= IDLE;
                run  <= 1'b0;
            end else if (start) begin
                // the band or level changed on the edge that raised start
                step    <= SETTLE;
                long_q  <= long_window;
                timer   <= 7'd1;
                attempt <= '0;
                run     <= 1'b0;
            end else if (count_ready) begin
                step  <= IDLE;
                count <= count_bus;
                done  <= 1'b1;
            end else if (attempt_failed) begin
                // retry, or give up after the last attempt
                timer <= '0;
                if (attempt == 2'(ATTEMPTS - 1)) begin
                    step   <= IDLE;
                    failed <= 1'b1;
                end else begin
                    step    <= SETTLE;
                    attempt <= attempt + 2'd1;
                end
            end else begin
                case (step)
                    IDLE: ;

                    // settle, and let an earlier window drain first
                    SETTLE: begin
                        timer <= timer + 7'd1;
                        if (timer >= settle_end && !running) begin
                            step  <= COUNT;
                            timer <= '0;
                            seen  <= 1'b0;
                            run   <= 1'b1;
                        end
                    end

                    // hold the window open for exactly its length
                    COUNT: begin
                        seen <= seen || running;
                        if (timer != window_end) begin
                            timer <= timer + 7'd1;
                        end else begin
                            step  <= DRAIN;
                            timer <= '0;
                            run   <= 1'b0;
                        end
                    end

                    DRAIN: begin
                        seen  <= seen || running;
                        timer <= timer + 7'd1;
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
