// Frequency counter on cnt_clk

module pll_freq_counter (
    input  logic        cnt_clk,
    input  logic        rst_n,
    input  logic        run,
    output logic        running,
    output logic [11:0] count
);

    logic       run_sync;
    logic       run_last;
    logic [2:0] flush;

    // bring the window in from ref_clk
    pll_sync run_synchroniser (
        .clk  (cnt_clk),
        .rst_n(rst_n),
        .d    (run),
        .q    (run_sync)
    );

    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) run_last <= 1'b0;
        else        run_last <= run_sync;
    end

    // count every edge of the window
    pll_pipe_counter #(
        .WIDTH(12)
    ) counter (
        .clk   (cnt_clk),
        .clear (run_sync && !run_last),
        .enable(run_sync),
        .count (count)
    );

    // Keep running high until the last carry has settled, so that the ref_clk side
    // reads a still bus once it sees running low.
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            flush   <= '0;
            running <= 1'b0;
        end else begin
            if (run_sync)        flush <= 3'd7;
            else if (flush != 0) flush <= flush - 3'd1;
            running <= run_sync || flush != 0;
        end
    end

endmodule
