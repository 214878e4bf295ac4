// =============================================================================
// registers.sv         register block on the REF-domain port
// =============================================================================

module registers
    import adamant_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        ref_lost,
    input  logic        fail,
    input  logic [2:0]  fail_cause,
    input  logic [7:0]  code,
    input  logic [3:0]  band,
    input  logic [1:0]  range,
    input  logic [1:0]  pump_range,
    input  logic [1:0]  gear,
    input  logic [11:0] monitor_count,

    input  logic        test_busy,
    input  logic        test_done,
    input  logic        test_refused,
    input  logic        test_aborted,
    input  logic [2:0]  test_cause,
    input  logic [1:0]  table_range,
    input  logic [11:0] relock_cycles,
    input  logic [11:0] table_lower,
    input  logic [11:0] table_upper,
    input  logic [14:0] gaps,
    input  logic        gap_found,
    input  logic        loss_expected,

    output logic [4:0]  n,
    output logic        n_written,
    output logic [3:0]  step_select,
    output logic        enable,
    output logic        restart,
    output logic        test_start,
    output logic [3:0]  table_index,
    output logic        ref_lost_status
);

    localparam logic [3:0] ADDRESS_N        = 4'd0;
    localparam logic [3:0] ADDRESS_STEP     = 4'd1;
    localparam logic [3:0] ADDRESS_CONTROL  = 4'd2;
    localparam logic [3:0] ADDRESS_STATUS   = 4'd3;
    localparam logic [3:0] ADDRESS_READBACK = 4'd4;
    localparam logic [3:0] ADDRESS_MONITOR  = 4'd5;
    localparam logic [3:0] ADDRESS_TEST     = 4'd6;
    localparam logic [3:0] ADDRESS_RELOCK   = 4'd7;
    localparam logic [3:0] ADDRESS_INDEX    = 4'd8;
    localparam logic [3:0] ADDRESS_LOWER    = 4'd9;
    localparam logic [3:0] ADDRESS_UPPER    = 4'd10;
    localparam logic [3:0] ADDRESS_GAPS     = 4'd11;

    localparam logic [3:0] STEP_RESET = 4'd4;

    logic n_accepted;
    logic n_refused;
    logic acknowledge;
    logic write_clk;

    // a value above 31 is refused as well
    assign n_accepted = (wdata[15:5] == '0) && (wdata[4:0] >= N_MINIMUM) && (wdata[4:0] <= N_MAXIMUM);

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    // A write and the pulses it leaves alone change these flops. The gate is
    // open in reset, as the self-test's is.
    clock_gate gate (
        .clk    (ref_clk),
        .enable (!rst_n || we || n_written || restart || acknowledge || test_start),
        .gated  (write_clk)
    );

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            n           <= N_RESET;
            n_written   <= 1'b0;
            n_refused   <= 1'b0;
            step_select <= STEP_RESET;
            enable      <= 1'b1;
            restart     <= 1'b0;
            acknowledge <= 1'b0;
            test_start  <= 1'b0;
            table_index <= '0;
        end else begin
            n_written   <= 1'b0;
            restart     <= 1'b0;
            acknowledge <= 1'b0;
            test_start  <= 1'b0;
            if (we) begin
                case (addr)
                    ADDRESS_N: begin
                        n_refused <= !n_accepted;
                        if (n_accepted) begin
                            n         <= wdata[4:0];
                            n_written <= 1'b1;
                        end
                    end
                    ADDRESS_STEP:    step_select <= wdata[3:0];
                    ADDRESS_CONTROL: begin
                        enable      <= wdata[0];
                        restart     <= wdata[1];
                        acknowledge <= wdata[2];
                        test_start  <= wdata[3];
                    end
                    ADDRESS_INDEX:   table_index <= wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // The flag wins over an acknowledgement in the same cycle. The self-test's
    // own gated loss is not a loss of the reference and leaves it alone.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_lost_status <= 1'b0;
        else if (ref_lost && !loss_expected)
            ref_lost_status <= 1'b1;
        else if (acknowledge)
            ref_lost_status <= 1'b0;
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    always_comb begin
        case (addr)
            ADDRESS_N:        rdata = {11'd0, n};
            ADDRESS_STEP:     rdata = {10'd0, gear, step_select};
            ADDRESS_CONTROL:  rdata = {15'd0, enable};
            ADDRESS_STATUS:   rdata = {test_aborted, gap_found, test_refused, test_done, test_busy, n_refused,
                                       fail_cause, fail, ref_lost_status, lock, state};
            ADDRESS_READBACK: rdata = {pump_range, range, band, code};
            ADDRESS_MONITOR:  rdata = {4'd0, monitor_count};
            ADDRESS_TEST:     rdata = {10'd0, table_range, 1'b0, test_cause};
            ADDRESS_RELOCK:   rdata = {4'd0, relock_cycles};
            ADDRESS_INDEX:    rdata = {12'd0, table_index};
            ADDRESS_LOWER:    rdata = {4'd0, table_lower};
            ADDRESS_UPPER:    rdata = {4'd0, table_upper};
            ADDRESS_GAPS:     rdata = {gap_found, gaps};
            default:          rdata = 16'd0;
        endcase
    end

endmodule
