// Start-up and calibration sequencer

module pll_sequencer #(
    parameter int START_PULSE   = 4,
    parameter int RAIL_TIMEOUT  = 256,
    parameter int RAIL_SETTLE   = 24,
    parameter int CENTRE_SETTLE = 8,
    parameter int GATE_CYCLES   = 2,
    parameter int UNLOCK_LIMIT  = 1024
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        rail_ok,
    input  logic        dropout,
    input  logic        return_busy,
    input  logic        live,
    input  logic        locked,

    input  logic [1:0]  ratio,
    input  logic [7:0]  gain_constant,
    input  logic        recalibrate,

    output logic        count_start,
    output logic        count_long,
    output logic        count_abort,
    input  logic        count_done,
    input  logic        count_failed,
    input  logic [11:0] count,

    output logic        bias_en,
    output logic        reg_en,
    output logic        reg_fast,
    output logic        pump_en,
    output logic [1:0]  force_level,
    output logic [4:0]  trim,
    output logic [4:0]  band,
    output logic [1:0]  div_sel,
    output logic        start_sync,
    output logic        loop_closed,
    output logic        out_en,
    output logic        cal_fail,
    output logic        calibrating,
    output logic        rail_timeout,
    output logic [4:0]  fail_cause,
    output logic [11:0] band_count,
    output logic [11:0] low_count,
    output logic [11:0] high_count,
    output logic [3:0]  phase
);

    typedef enum logic [3:0] {
        START     = 4'd0,
        RAIL      = 4'd1,
        SETTLE    = 4'd2,
        SEARCH    = 4'd3,
        NEIGHBOUR = 4'd4,
        GAIN_LOW  = 4'd5,
        GAIN_HIGH = 4'd6,
        CENTRE    = 4'd7,
        RUN       = 4'd8,
        PAUSE     = 4'd9,
        GATE      = 4'd10
    } phase_t;

    localparam logic [1:0] FORCE_OFF  = 2'b00;
    localparam logic [1:0] FORCE_LOW  = 2'b01;
    localparam logic [1:0] FORCE_MID  = 2'b10;
    localparam logic [1:0] FORCE_HIGH = 2'b11;

    // failure causes
    localparam int FAIL_COUNT = 0;
    localparam int FAIL_END   = 1;
    localparam int FAIL_GAIN  = 2;
    localparam int FAIL_LOW   = 3;
    localparam int FAIL_HIGH  = 4;

    phase_t      state;
    logic [8:0]  timer;
    logic [9:0]  unlocked_cycles;
    logic [2:0]  bit_index;
    logic [4:0]  trial_band;
    logic [11:0] trial_count;
    logic [4:0]  pending_fail;
    logic        trim_ready;
    logic        rail_last;
    logic        cal_dropout;

    logic [3:0]  ratio_m;
    logic [11:0] search_target;
    logic [11:0] gain_target;
    logic        too_fast;
    logic [11:0] count_distance;
    logic [11:0] trial_distance;
    logic        outside_band;
    logic [12:0] gain_difference;
    logic [11:0] gain_product;

    logic        rail_fell;
    logic        rail_rose;
    logic        go_rail;
    logic        go_pause;
    logic        go_gate;
    logic        go_calibrate;
    logic        cal_state;

    logic        divide_start;
    logic        divide_done;
    logic        divide_overflow;
    logic [4:0]  quotient;
    logic [12:0] numerator;
    logic [12:0] denominator;

    assign phase = state;

    // targets for the selected ratio
    assign ratio_m       = 4'd6 + {2'b0, div_sel};
    assign search_target = {4'b0, ratio_m, 4'b0};
    assign gain_target   = {2'b0, ratio_m, 6'b0};

    // compare the latest count with the search target
    assign too_fast       = count > search_target;
    assign count_distance = too_fast ? count - search_target : search_target - count;
    assign trial_distance = trial_count > search_target ? trial_count - search_target
                                                        : search_target - trial_count;

    // gain from the two forced levels
    assign gain_difference = {1'b0, count} - {1'b0, low_count};
    assign outside_band    = (band == 5'd0 || band == 5'd31)
                             && (gain_target < low_count || gain_target > count);

    // code = round(K * M / dC) = floor((2 K M + dC) / (2 dC))
    assign gain_product = {4'b0, gain_constant} * {8'b0, ratio_m};
    assign numerator    = {gain_product, 1'b0} + gain_difference;
    assign denominator  = {gain_difference[11:0], 1'b0};

    pll_trim_divide divide (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .start      (divide_start),
        .abort      (count_abort),
        .numerator  (numerator),
        .denominator(denominator),
        .done       (divide_done),
        .overflow   (divide_overflow),
        .quotient   (quotient)
    );

    // events that leave the normal order
    assign cal_state = state == SEARCH || state == NEIGHBOUR || state == GAIN_LOW
                       || state == GAIN_HIGH || state == CENTRE || state == PAUSE;
    assign rail_fell = rail_last && !rail_ok;
    assign rail_rose = !rail_last && rail_ok;

    always_comb begin
        go_rail      = 1'b0;
        go_pause     = 1'b0;
        go_gate      = 1'b0;
        go_calibrate = 1'b0;
        if (state != START && state != RAIL) begin
            // restart the rail when it falls, or when it comes late after a time-out
            go_rail = rail_fell || (rail_rose && rail_timeout);
        end
        if (!go_rail) begin
            if (cal_dropout && state != PAUSE) begin
                go_pause = 1'b1;
            end else if (state == PAUSE) begin
                go_calibrate = !dropout && !return_busy;
            end else if (state == SETTLE) begin
                go_calibrate = timer == 9'(RAIL_SETTLE - 1);
            end else if (state == GATE) begin
                go_calibrate = timer == 9'(GATE_CYCLES - 1);
            end else if (state == RUN) begin
                go_gate = recalibrate
                          || (live && !locked && unlocked_cycles == 10'(UNLOCK_LIMIT - 1));
            end else if (cal_state) begin
                go_calibrate = recalibrate;
            end
        end
    end

    assign count_abort = go_rail || go_pause || go_calibrate;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            timer           <= '0;
            unlocked_cycles <= '0;
            bit_index       <= '0;
            trial_band      <= '0;
            trial_count     <= '0;
            pending_fail    <= '0;
            trim_ready      <= 1'b0;
            rail_last       <= 1'b0;
            cal_dropout     <= 1'b0;
            count_start     <= 1'b0;
            count_long      <= 1'b0;
            divide_start    <= 1'b0;
            bias_en         <= 1'b0;
            reg_en          <= 1'b0;
            reg_fast        <= 1'b1;
            pump_en         <= 1'b0;
            force_level     <= FORCE_OFF;
            trim            <= 5'd18;
            band            <= 5'd16;
            div_sel         <= 2'b10;
            start_sync      <= 1'b1;
            loop_closed     <= 1'b0;
            out_en          <= 1'b0;
            cal_fail        <= 1'b0;
            calibrating     <= 1'b0;
            rail_timeout    <= 1'b0;
            fail_cause      <= '0;
            band_count      <= '0;
            low_count       <= '0;
            high_count      <= '0;
        end else begin
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            rail_last    <= rail_ok;

            // latch a dropout inside a calibration, whose counts it spoils
            if (go_rail || go_calibrate) cal_dropout <= 1'b0;
            else if (calibrating && dropout) cal_dropout <= 1'b1;

            if (go_rail) begin
                // open the loop and start the rail again with the switch closed
                state        <= RAIL;
                timer        <= '0;
                reg_fast     <= 1'b1;
                pump_en      <= 1'b0;
                force_level  <= FORCE_OFF;
                loop_closed  <= 1'b0;
                out_en       <= 1'b0;
                calibrating  <= 1'b0;
                rail_timeout <= 1'b0;
            end else if (go_pause) begin
                state <= PAUSE;
            end else if (go_gate) begin
                // Lower out_en and keep every code for GATE_CYCLES, so that the output buffer
                // has stopped before the ring leaves the band it was locked in.
                state       <= GATE;
                timer       <= '0;
                out_en      <= 1'b0;
                calibrating <= 1'b1;
            end else if (go_calibrate) begin
                // open the loop and search from the middle band at V_mid
                state        <= SEARCH;
                reg_fast     <= 1'b0;
                pump_en      <= 1'b0;
                force_level  <= FORCE_MID;
                loop_closed  <= 1'b0;
                out_en       <= 1'b0;
                calibrating  <= 1'b1;
                div_sel      <= ratio;
                band         <= 5'd16;
                bit_index    <= 3'd4;
                pending_fail <= '0;
                count_start  <= 1'b1;
                count_long   <= 1'b0;
            end else begin
                case (state)
                    // pulse div_sync, since the divider's arm flop powers up at random
                    START: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(START_PULSE - 1)) begin
                            state      <= RAIL;
                            timer      <= '0;
                            start_sync <= 1'b0;
                            bias_en    <= 1'b1;
                            reg_en     <= 1'b1;
                        end
                    end

                    // wait for the rail, and go on after the time-out in case only rail_ok is wrong
                    RAIL: begin
                        timer <= timer + 9'd1;
                        if (rail_ok) begin
                            state <= SETTLE;
                            timer <= '0;
                        end else if (timer == 9'(RAIL_TIMEOUT - 1)) begin
                            state        <= SETTLE;
                            timer        <= '0;
                            rail_timeout <= 1'b1;
                        end
                    end

                    // let the rail settle before the refresh pulses start
                    SETTLE: begin
                        timer <= timer + 9'd1;
                    end

                    // successive approximation, a faster count needs a higher code
                    SEARCH: begin
                        if (count_failed) begin
                            pending_fail[FAIL_COUNT] <= 1'b1;
                            state       <= CENTRE;
                            timer       <= '0;
                            trim_ready  <= 1'b1;
                        end else if (count_done) begin
                            if (bit_index != 3'd0) begin
                                if (!too_fast) band[bit_index] <= 1'b0;
                                band[bit_index - 3'd1] <= 1'b1;
                                bit_index   <= bit_index - 3'd1;
                                count_start <= 1'b1;
                            end else if (too_fast && band == 5'd31) begin
                                band_count  <= count;
                                state       <= GAIN_LOW;
                                force_level <= FORCE_LOW;
                                count_long  <= 1'b1;
                                count_start <= 1'b1;
                            end else begin
                                trial_band  <= band;
                                trial_count <= count;
                                band        <= too_fast ? band + 5'd1 : band - 5'd1;
                                state       <= NEIGHBOUR;
                                count_start <= 1'b1;
                            end
                        end
                    end

                    // keep whichever of the last two bands is nearer the target
                    NEIGHBOUR: begin
                        if (count_failed) begin
                            pending_fail[FAIL_COUNT] <= 1'b1;
                            band        <= trial_band;
                            state       <= CENTRE;
                            timer       <= '0;
                            trim_ready  <= 1'b1;
                        end else if (count_done) begin
                            if (count_distance < trial_distance) begin
                                band_count <= count;
                            end else begin
                                band       <= trial_band;
                                band_count <= trial_count;
                            end
                            state       <= GAIN_LOW;
                            force_level <= FORCE_LOW;
                            count_long  <= 1'b1;
                            count_start <= 1'b1;
                        end
                    end

                    // count at V_lo
                    GAIN_LOW: begin
                        if (count_failed) begin
                            pending_fail[FAIL_COUNT] <= 1'b1;
                            state       <= CENTRE;
                            force_level <= FORCE_MID;
                            timer       <= '0;
                            trim_ready  <= 1'b1;
                        end else if (count_done) begin
                            low_count   <= count;
                            state       <= GAIN_HIGH;
                            force_level <= FORCE_HIGH;
                            count_start <= 1'b1;
                        end
                    end

                    // count at V_hi, then divide while vctrl returns to V_mid
                    GAIN_HIGH: begin
                        if (count_failed) begin
                            pending_fail[FAIL_COUNT] <= 1'b1;
                            state       <= CENTRE;
                            force_level <= FORCE_MID;
                            timer       <= '0;
                            trim_ready  <= 1'b1;
                        end else if (count_done) begin
                            high_count  <= count;
                            state       <= CENTRE;
                            force_level <= FORCE_MID;
                            timer       <= '0;
                            if (outside_band) pending_fail[FAIL_END] <= 1'b1;
                            if (gain_difference[12] || gain_difference == '0) begin
                                pending_fail[FAIL_GAIN] <= 1'b1;
                                trim       <= 5'd31;
                                trim_ready <= 1'b1;
                            end else begin
                                divide_start <= 1'b1;
                                trim_ready   <= 1'b0;
                            end
                        end
                    end

                    // take the code, settle at V_mid, then hand vctrl to the pump
                    CENTRE: begin
                        if (timer != 9'(CENTRE_SETTLE - 1)) timer <= timer + 9'd1;
                        if (divide_done) begin
                            trim_ready <= 1'b1;
                            if (divide_overflow) begin
                                trim <= 5'd31;
                                pending_fail[FAIL_HIGH] <= 1'b1;
                            end else if (quotient == '0) begin
                                trim <= 5'd1;
                                pending_fail[FAIL_LOW] <= 1'b1;
                            end else begin
                                trim <= quotient;
                            end
                        end
                        if (trim_ready && timer == 9'(CENTRE_SETTLE - 1)) begin
                            state       <= RUN;
                            timer       <= '0;
                            force_level <= FORCE_OFF;
                            pump_en     <= 1'b1;
                            loop_closed <= 1'b1;
                            calibrating <= 1'b0;
                            cal_fail    <= pending_fail != '0;
                            fail_cause  <= pending_fail;
                        end
                    end

                    // Enable the output at the first lock, and time any loss of lock. out_en
                    // waits a cycle after force_level is released, however early the lock.
                    RUN: begin
                        if (timer == '0)  timer  <= 9'd1;
                        else if (locked) out_en <= 1'b1;
                        if (live && !locked) unlocked_cycles <= unlocked_cycles + 10'd1;
                        else                 unlocked_cycles <= '0;
                    end

                    // output off, codes held
                    GATE: begin
                        timer <= timer + 9'd1;
                    end

                    // wait for the reference, then calibrate again from the start
                    PAUSE: ;

                    default: state <= START;
                endcase
            end

            if (state != RUN || go_gate || go_calibrate || go_rail) unlocked_cycles <= '0;
        end
    end

endmodule
