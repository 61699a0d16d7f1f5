// PLL controller

module pll_ctrl (
    input  logic       ref_clk,
    input  logic       cnt_clk,
    input  logic       por_n,
    input  logic       rail_ok,
    input  logic       early,
    input  logic       late,
    input  logic       ref_lost,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       bias_en,
    output logic       reg_en,
    output logic       reg_fast,
    output logic       pump_en,
    output logic       rst,
    output logic [1:0] force_level,
    output logic [4:0] trim,
    output logic [4:0] band,
    output logic [1:0] div_sel,
    output logic       div_sync,
    output logic       out_en,
    output logic       locked,
    output logic       cal_fail
);

    logic        ref_rst_n;
    logic        cnt_rst_n;

    logic        rail_ok_sync;
    logic        early_sync;
    logic        late_sync;
    logic        ref_lost_sync;
    logic        dropout_sync;
    logic        running_sync;

    logic        count_run;
    logic        count_running;
    logic [11:0] count_bus;
    logic        hold;
    logic        long_away;

    logic        count_start;
    logic        count_long;
    logic        count_abort;
    logic        count_done;
    logic        count_failed;
    logic [11:0] count;

    logic        ack;
    logic        align_div_sync;
    logic        align_rst;
    logic        live;
    logic        return_busy;
    logic        dropout_event;

    logic        start_sync;
    logic        loop_closed;
    logic        locked_ref;
    logic        reg_fast_ref;
    logic        calibrating;
    logic        rail_timeout;
    logic [4:0]  fail_cause;
    logic [11:0] band_count;
    logic [11:0] low_count;
    logic [11:0] high_count;
    logic [3:0]  phase;

    logic [1:0]  ratio;
    logic [7:0]  gain_constant;
    logic        recalibrate;

    // release reset in each domain on its own clock
    pll_sync ref_reset (
        .clk  (ref_clk),
        .rst_n(por_n),
        .d    (1'b1),
        .q    (ref_rst_n)
    );

    pll_sync cnt_reset (
        .clk  (cnt_clk),
        .rst_n(por_n),
        .d    (1'b1),
        .q    (cnt_rst_n)
    );

    // synchronise into ref_clk
    pll_sync rail_ok_synchroniser (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (rail_ok),
        .q    (rail_ok_sync)
    );

    pll_sync early_synchroniser (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (early),
        .q    (early_sync)
    );

    pll_sync late_synchroniser (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (late),
        .q    (late_sync)
    );

    pll_sync ref_lost_synchroniser (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (ref_lost),
        .q    (ref_lost_sync)
    );

    pll_sync dropout_synchroniser (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (hold),
        .q    (dropout_sync)
    );

    pll_sync running_synchroniser (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (count_running),
        .q    (running_sync)
    );

    // cnt_clk domain
    pll_freq_counter freq_counter (
        .cnt_clk(cnt_clk),
        .rst_n  (cnt_rst_n),
        .run    (count_run),
        .running(count_running),
        .count  (count_bus)
    );

    pll_dropout dropout (
        .cnt_clk  (cnt_clk),
        .rst_n    (cnt_rst_n),
        .ref_lost (ref_lost),
        .ack      (ack),
        .hold     (hold),
        .long_away(long_away)
    );

    // ref_clk domain
    pll_count_ctrl count_ctrl (
        .ref_clk    (ref_clk),
        .rst_n      (ref_rst_n),
        .start      (count_start),
        .long_window(count_long),
        .abort      (count_abort),
        .running    (running_sync),
        .count_bus  (count_bus),
        .run        (count_run),
        .done       (count_done),
        .failed     (count_failed),
        .count      (count)
    );

    pll_sequencer sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (ref_rst_n),
        .rail_ok      (rail_ok_sync),
        .dropout      (dropout_sync),
        .return_busy  (return_busy),
        .live         (live),
        .locked       (locked_ref),
        .ratio        (ratio),
        .gain_constant(gain_constant),
        .recalibrate  (recalibrate),
        .count_start  (count_start),
        .count_long   (count_long),
        .count_abort  (count_abort),
        .count_done   (count_done),
        .count_failed (count_failed),
        .count        (count),
        .bias_en      (bias_en),
        .reg_en       (reg_en),
        .reg_fast     (reg_fast_ref),
        .pump_en      (pump_en),
        .force_level  (force_level),
        .trim         (trim),
        .band         (band),
        .div_sel      (div_sel),
        .start_sync   (start_sync),
        .loop_closed  (loop_closed),
        .out_en       (out_en),
        .cal_fail     (cal_fail),
        .calibrating  (calibrating),
        .rail_timeout (rail_timeout),
        .fail_cause   (fail_cause),
        .band_count   (band_count),
        .low_count    (low_count),
        .high_count   (high_count),
        .phase        (phase)
    );

    pll_align align (
        .ref_clk      (ref_clk),
        .rst_n        (ref_rst_n),
        .loop_closed  (loop_closed),
        .start_sync   (start_sync),
        .dropout      (dropout_sync),
        .ack          (ack),
        .div_sync     (align_div_sync),
        .rst          (align_rst),
        .live         (live),
        .busy         (return_busy),
        .dropout_event(dropout_event)
    );

    pll_lock_detect lock_detect (
        .ref_clk(ref_clk),
        .rst_n  (ref_rst_n),
        .enable (live && loop_closed),
        .early  (early_sync),
        .late   (late_sync),
        .locked (locked_ref)
    );

    pll_regs regs (
        .ref_clk      (ref_clk),
        .rst_n        (ref_rst_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .ratio        (ratio),
        .gain_constant(gain_constant),
        .recalibrate  (recalibrate),
        .locked       (locked_ref),
        .cal_fail     (cal_fail),
        .rail_timeout (rail_timeout),
        .ref_lost     (ref_lost_sync),
        .dropout_event(dropout_event),
        .calibrating  (calibrating),
        .out_en       (out_en),
        .fail_cause   (fail_cause),
        .band         (band),
        .trim         (trim),
        .phase        (phase),
        .band_count   (band_count),
        .low_count    (low_count),
        .high_count   (high_count)
    );

    // The cnt_clk side holds these through a dropout, while ref_clk is stopped.
    assign rst      = align_rst || hold;
    assign div_sync = align_div_sync || hold;
    assign reg_fast = reg_fast_ref || long_away;
    assign locked   = locked_ref && !hold;

endmodule
