// =============================================================================
// lock_detect.sv       sign balance over 32 cycles, DAC off its rails
// =============================================================================

module lock_detect
    import adamant_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       clear,
    input  logic       sample,
    input  logic       sign,
    input  logic [7:0] code,
    output logic       lock,
    output logic       judged,
    output logic       settled
);

    localparam logic [5:0] SET_LOW    = 6'd8;
    localparam logic [5:0] SET_HIGH   = 6'd24;
    localparam logic [5:0] KEEP_LOW   = 6'd1;
    localparam logic [5:0] KEEP_HIGH  = 6'd31;

    logic [4:0] cycle;
    logic [5:0] early_count;
    logic [5:0] total;
    logic       off_rails;
    logic       off_zone;
    logic       balanced;
    logic       kept;
    logic       missed;

    assign total     = early_count + {5'd0, sign};
    assign off_zone  = (code >= ZONE_LOW) && (code <= ZONE_HIGH);
    assign off_rails = (code != 8'd0) && (code != 8'd255);
    assign balanced  = (total >= SET_LOW) && (total <= SET_HIGH);
    assign kept      = (total >= KEEP_LOW) && (total <= KEEP_HIGH);

    // Lock is judged at the end of each window. It is taken with balanced signs
    // away from the rail zone, and lost after two windows in a row without a
    // sign reversal or with the DAC on a rail, so the gear change after a band
    // step does not drop it. A cleared window starts again from its first cycle.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= '0;
            early_count <= '0;
            lock        <= 1'b0;
            missed      <= 1'b0;
            judged      <= 1'b0;
            settled     <= 1'b0;
        end else if (!active || clear) begin
            cycle       <= '0;
            early_count <= '0;
            lock        <= 1'b0;
            missed      <= 1'b0;
            judged      <= 1'b0;
            settled     <= 1'b0;
        end else begin
            judged  <= 1'b0;
            settled <= 1'b0;
            if (sample) begin
                cycle <= cycle + 1'b1;
                if (cycle == '1) begin
                    early_count <= '0;
                    judged      <= 1'b1;
                    settled     <= balanced && off_zone;
                    missed      <= lock && !(kept && off_rails) && !missed;
                    lock        <= lock ? ((kept && off_rails) || !missed) : (balanced && off_zone);
                end else begin
                    early_count <= total;
                end
            end
        end
    end

endmodule
