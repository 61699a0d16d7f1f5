// Register block

module pll_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    output logic [1:0]  ratio,
    output logic [7:0]  gain_constant,
    output logic        recalibrate,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic        rail_timeout,
    input  logic        ref_lost,
    input  logic        dropout_event,
    input  logic        calibrating,
    input  logic        out_en,
    input  logic [4:0]  fail_cause,
    input  logic [4:0]  band,
    input  logic [4:0]  trim,
    input  logic [3:0]  phase,
    input  logic [11:0] band_count,
    input  logic [11:0] low_count,
    input  logic [11:0] high_count
);

    localparam logic [3:0] RATIO      = 4'h0;
    localparam logic [3:0] COMMAND    = 4'h1;
    localparam logic [3:0] GAIN       = 4'h2;
    localparam logic [3:0] STATUS     = 4'h3;
    localparam logic [3:0] FAILURE    = 4'h4;
    localparam logic [3:0] BAND       = 4'h5;
    localparam logic [3:0] TRIM       = 4'h6;
    localparam logic [3:0] PHASE      = 4'h7;
    localparam logic [3:0] BAND_LOW   = 4'h8;
    localparam logic [3:0] BAND_HIGH  = 4'h9;
    localparam logic [3:0] LOW_LOW    = 4'ha;
    localparam logic [3:0] LOW_HIGH   = 4'hb;
    localparam logic [3:0] HIGH_LOW   = 4'hc;
    localparam logic [3:0] HIGH_HIGH  = 4'hd;

    localparam logic [7:0] GAIN_DEFAULT = 8'd185;

    logic lost_since_clear;

    // writes
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio            <= 2'b10;
            gain_constant    <= GAIN_DEFAULT;
            recalibrate      <= 1'b0;
            lost_since_clear <= 1'b0;
        end else begin
            recalibrate <= 1'b0;

            if (we) begin
                case (addr)
                    // code 3 is reserved and stored as N = 32
                    RATIO: begin
                        ratio       <= wdata[1:0] == 2'b11 ? 2'b10 : wdata[1:0];
                        recalibrate <= 1'b1;
                    end
                    COMMAND: recalibrate   <= wdata[0];
                    GAIN:    gain_constant <= wdata;
                    STATUS:  if (wdata[4]) lost_since_clear <= 1'b0;
                    default: ;
                endcase
            end

            // a new dropout wins over a clear in the same cycle
            if (dropout_event) lost_since_clear <= 1'b1;
        end
    end

    // reads, combinational
    logic [7:0] status;
    logic [7:0] band_count_low;
    logic [7:0] band_count_high;
    logic [7:0] low_count_low;
    logic [7:0] low_count_high;
    logic [7:0] high_count_low;
    logic [7:0] high_count_high;

    assign status          = {1'b0, out_en, calibrating, lost_since_clear, ref_lost, rail_timeout,
                              cal_fail, locked};
    assign band_count_low  = band_count[7:0];
    assign band_count_high = {4'b0, band_count[11:8]};
    assign low_count_low   = low_count[7:0];
    assign low_count_high  = {4'b0, low_count[11:8]};
    assign high_count_low  = high_count[7:0];
    assign high_count_high = {4'b0, high_count[11:8]};

    always_comb begin
        case (addr)
            RATIO:     rdata = {6'b0, ratio};
            GAIN:      rdata = gain_constant;
            STATUS:    rdata = status;
            FAILURE:   rdata = {3'b0, fail_cause};
            BAND:      rdata = {3'b0, band};
            TRIM:      rdata = {3'b0, trim};
            PHASE:     rdata = {4'b0, phase};
            BAND_LOW:  rdata = band_count_low;
            BAND_HIGH: rdata = band_count_high;
            LOW_LOW:   rdata = low_count_low;
            LOW_HIGH:  rdata = low_count_high;
            HIGH_LOW:  rdata = high_count_low;
            HIGH_HIGH: rdata = high_count_high;
            default:   rdata = 8'b0;
        endcase
    end

endmodule
