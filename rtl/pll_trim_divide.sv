// Pump code division

module pll_trim_divide (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [12:0] numerator,
    input  logic [12:0] denominator,
    output logic        done,
    output logic        overflow,
    output logic [4:0]  quotient
);

    logic        active;
    logic [2:0]  bit_index;
    logic [12:0] remainder;
    logic [12:0] divisor;
    logic [17:0] trial;

    assign trial = {5'b0, divisor} << bit_index;

    // Restoring division, one quotient bit a cycle. Bit 5 is tried first and only detects a
    // quotient of 32 or more.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            bit_index <= '0;
            remainder <= '0;
            divisor   <= '0;
            done      <= 1'b0;
            overflow  <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                active <= 1'b0;
            end else if (start) begin
                active    <= 1'b1;
                bit_index <= 3'd5;
                remainder <= numerator;
                divisor   <= denominator;
                overflow  <= 1'b0;
                quotient  <= '0;
            end else if (active) begin
                if ({5'b0, remainder} >= trial) begin
                    remainder <= 13'({5'b0, remainder} - trial);
                    if (bit_index == 3'd5) overflow <= 1'b1;
                    else quotient[bit_index] <= 1'b1;
                end
                if (bit_index == 3'd0 || ({5'b0, remainder} >= trial && bit_index == 3'd5)) begin
                    active <= 1'b0;
                    done   <= 1'b1;
                end else begin
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
