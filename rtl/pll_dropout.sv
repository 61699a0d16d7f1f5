// Loss-of-reference hold on cnt_clk

module pll_dropout #(
    parameter logic [11:0] LONG_COUNT = 12'd3072
) (
    input  logic cnt_clk,
    input  logic rst_n,
    input  logic ref_lost,
    input  logic ack,
    output logic hold,
    output logic long_away
);

    logic        away;
    logic        ack_sync;
    logic [11:0] elapsed;

    // synchronise the detector's time-out and the acknowledge
    pll_sync lost_synchroniser (
        .clk  (cnt_clk),
        .rst_n(rst_n),
        .d    (ref_lost),
        .q    (away)
    );

    pll_sync ack_synchroniser (
        .clk  (cnt_clk),
        .rst_n(rst_n),
        .d    (ack),
        .q    (ack_sync)
    );

    // Hold rst and div_sync from the first cnt_clk edges of a dropout until the ref_clk side,
    // running again, has taken them over and acknowledged.
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n)        hold <= 1'b0;
        else if (away)     hold <= 1'b1;
        else if (ack_sync) hold <= 1'b0;
    end

    // time the dropout
    pll_pipe_counter #(
        .WIDTH(12)
    ) timer (
        .clk   (cnt_clk),
        .clear (!away),
        .enable(away && !long_away),
        .count (elapsed)
    );

    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) long_away <= 1'b0;
        else        long_away <= away && (long_away || elapsed >= LONG_COUNT);
    end

endmodule
