// Reset test of pll_ctrl

`timescale 1ps / 1ps

module reset_tb;

    localparam realtime REF_PERIOD = 20833.3;
    localparam realtime CNT_PERIOD = 2604.2;
    localparam int      OUTPUT_BITS = 31;

    logic       ref_clk = 1'b0;
    logic       cnt_clk = 1'b0;
    logic       por_n;
    logic       rail_ok = 1'b0;
    logic       early = 1'b0;
    logic       late = 1'b0;
    logic       ref_lost = 1'b1;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0;
    logic       we = 1'b0;

    logic [7:0] rdata;
    logic       bias_en;
    logic       reg_en;
    logic       reg_fast;
    logic       pump_en;
    logic       rst;
    logic [1:0] force_level;
    logic [4:0] trim;
    logic [4:0] band;
    logic [1:0] div_sel;
    logic       div_sync;
    logic       out_en;
    logic       locked;
    logic       cal_fail;

    integer      seed = 1;
    bit          bus_random = 1'b1;
    int          output_unknown;
    int          register_unknown;

    pll_ctrl dut (
        .ref_clk    (ref_clk),
        .cnt_clk    (cnt_clk),
        .por_n      (por_n),
        .rail_ok    (rail_ok),
        .early      (early),
        .late       (late),
        .ref_lost   (ref_lost),
        .addr       (addr),
        .wdata      (wdata),
        .we         (we),
        .rdata      (rdata),
        .bias_en    (bias_en),
        .reg_en     (reg_en),
        .reg_fast   (reg_fast),
        .pump_en    (pump_en),
        .rst        (rst),
        .force_level(force_level),
        .trim       (trim),
        .band       (band),
        .div_sel    (div_sel),
        .div_sync   (div_sync),
        .out_en     (out_en),
        .locked     (locked),
        .cal_fail   (cal_fail)
    );

    // draw from the test's own seed, so that a run can be repeated
    function automatic int unsigned draw(input int unsigned low, input int unsigned high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // clocks
    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    initial begin
        #(CNT_PERIOD / 3);
        forever #(CNT_PERIOD / 2) cnt_clk = !cnt_clk;
    end

    // asynchronous inputs at random times, once the seed is read
    initial begin
        #2;
        forever begin
            #(draw(500, 5000));
            case (draw(0, 3))
                0: rail_ok = 1'(draw(0, 1));
                1: early = 1'(draw(0, 1));
                2: late = 1'(draw(0, 1));
                default: ref_lost = 1'(draw(0, 1));
            endcase
        end
    end

    // register bus, changed after the rising edge
    always @(posedge ref_clk) begin
        #1000;
        if (bus_random) begin
            addr  = 4'(draw(0, 15));
            wdata = 8'(draw(0, 255));
            we    = draw(0, 3) == 0;
        end
    end

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        end
        return count;
    endfunction

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("reset_tb: seed %0d, por_n low with both clocks running", seed);

        // hold reset, then release it between clock edges
        #1 por_n = 1'b0;
        #(200000 + draw(0, 20833));
        por_n = 1'b1;
        $display("reset_tb: por_n raised at %0t ps", $time);

        // check every output bit one reference cycle later
        #(REF_PERIOD);
        output_unknown = unknown_bits({rdata, bias_en, reg_en, reg_fast, pump_en, rst, force_level, trim,
                                       band, div_sel, div_sync, out_en, locked, cal_fail}, OUTPUT_BITS);
        $display("reset_tb: output bits checked %0d unknown %0d", OUTPUT_BITS, output_unknown);

        // read every register
        bus_random = 1'b0;
        we = 1'b0;
        register_unknown = 0;
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #100;
            register_unknown += unknown_bits({56'b0, rdata}, 8);
        end
        $display("reset_tb: register bits checked %0d unknown %0d", 16 * 8, register_unknown);
        $display("reset_tb: finished");
        $finish;
    end

endmodule
