// Divider restart and detector release

module pll_align (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic loop_closed,
    input  logic start_sync,
    input  logic dropout,
    output logic ack,
    output logic div_sync,
    output logic rst,
    output logic live,
    output logic busy,
    output logic dropout_event
);

    typedef enum logic [2:0] {
        OPEN,
        SYNC,
        ARM,
        LIVE,
        HOLD,
        WAIT
    } align_t;

    align_t state;
    logic   hold_detector;
    logic   sync_timer;

    assign live = state == LIVE;
    assign busy = state == HOLD || state == WAIT;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OPEN;
            hold_detector <= 1'b1;
            div_sync      <= 1'b1;
            sync_timer    <= 1'b0;
            ack           <= 1'b0;
            dropout_event <= 1'b0;
        end else begin
            dropout_event <= 1'b0;

            if (dropout && !busy) begin
                // take rst and div_sync over from the cnt_clk side
                state         <= HOLD;
                hold_detector <= 1'b1;
                div_sync      <= 1'b1;
                dropout_event <= 1'b1;
            end else begin
                case (state)
                    // detector held, divider free-running or pulsed at start-up
                    OPEN: begin
                        hold_detector <= 1'b1;
                        div_sync      <= start_sync;
                        if (loop_closed) begin
                            state      <= SYNC;
                            div_sync   <= 1'b1;
                            sync_timer <= 1'b0;
                        end
                    end

                    // preset the divider for two cycles
                    SYNC: begin
                        sync_timer <= 1'b1;
                        if (sync_timer) begin
                            state    <= ARM;
                            div_sync <= 1'b0;
                        end
                    end

                    // The divider arms on this edge. rst falls on the next falling edge, half a
                    // period after it, so that a reference edge reaches the detector first.
                    ARM: begin
                        state         <= LIVE;
                        hold_detector <= 1'b0;
                    end

                    LIVE: begin
                        if (!loop_closed) begin
                            state         <= OPEN;
                            hold_detector <= 1'b1;
                        end
                    end

                    // acknowledge once rst is held from this side
                    HOLD: begin
                        state <= WAIT;
                        ack   <= 1'b1;
                    end

                    // restart the divider once the cnt_clk side lets go
                    WAIT: begin
                        if (!dropout) begin
                            ack <= 1'b0;
                            if (loop_closed) begin
                                state    <= ARM;
                                div_sync <= 1'b0;
                            end else begin
                                state    <= OPEN;
                                div_sync <= start_sync;
                            end
                        end
                    end

                    default: state <= OPEN;
                endcase
            end
        end
    end

    // release the detector on the falling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) rst <= 1'b1;
        else        rst <= hold_detector;
    end

endmodule
