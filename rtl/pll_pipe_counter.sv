// Counter with registered carries

module pll_pipe_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             clear,
    input  logic             enable,
    output logic [WIDTH-1:0] count
);

    localparam int STAGES = WIDTH / 2;

    // The count is built from 2-bit stages, each clocked every cycle and advanced by a
    // registered carry from the stage below, so no path is longer than one stage at cnt_clk.
    // The value is exact STAGES - 1 cycles after the last enabled cycle.
    logic [STAGES-1:1] carry_q;
    logic [STAGES-1:0] carry;

    assign carry = {carry_q, enable};

    // No reset here, to keep the cnt_clk reset net small. Every use clears the count first.
    always_ff @(posedge clk) begin
        if (clear) begin
            // count the clearing cycle itself when it is enabled
            count   <= WIDTH'(enable);
            carry_q <= '0;
        end else begin
            for (int stage = 0; stage < STAGES; stage++) begin
                if (carry[stage]) count[2*stage +: 2] <= count[2*stage +: 2] + 2'd1;
            end
            for (int stage = 1; stage < STAGES; stage++) begin
                carry_q[stage] <= carry[stage-1] && count[2*stage-2 +: 2] == 2'b11;
            end
        end
    end

endmodule
