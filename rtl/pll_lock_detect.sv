// Lock detector

module pll_lock_detect #(
    parameter int LOCK_RUN = 32,
    parameter int LOSS_RUN = 8
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic enable,
    input  logic early,
    input  logic late,
    output logic locked
);

    logic [5:0] run_length;
    logic       flagged;
    logic       extends_run;

    assign flagged     = early || late;
    assign extends_run = locked ? flagged : !flagged;

    // count clean samples to lock and flagged samples to lose it, each run unbroken
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            run_length <= '0;
        end else if (!enable) begin
            locked     <= 1'b0;
            run_length <= '0;
        end else if (extends_run) begin
            if (run_length == 6'(locked ? LOSS_RUN - 1 : LOCK_RUN - 1)) begin
                locked     <= !locked;
                run_length <= '0;
            end else begin
                run_length <= run_length + 6'd1;
            end
        end else begin
            run_length <= '0;
        end
    end

endmodule
