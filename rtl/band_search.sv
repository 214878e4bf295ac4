// =============================================================================
// band_search.sv       binary band search with the neighbour trial
// =============================================================================

module band_search
    import adamant_pkg::*;
#(
    parameter logic [7:0] TARGET    = 8'd64,
    parameter logic [7:0] COUNT_LSB = 8'd20
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       window_done,
    input  logic [7:0] window_count,
    input  logic [3:0] pair_band,
    output logic [3:0] band,
    output logic       window_start,
    output logic       done,
    output logic [7:0] pair_step
);

    logic        busy;
    logic        neighbour;
    logic [3:0]  bit_mask;
    logic [3:0]  result;
    logic        result_valid;
    logic [7:0]  counts [16];
    logic [15:0] counted;
    logic [7:0]  result_distance;
    logic [7:0]  trial_distance;
    logic [7:0]  faster;
    logic [7:0]  slower;
    logic [3:0]  pair_slower;
    logic [7:0]  difference;
    logic [11:0] measured_step;
    logic [7:0]  default_step;
    logic        measured;
    logic        search_clk;

    // -------------------------------------------------------------------------
    // Distances to the target count
    // -------------------------------------------------------------------------
    function automatic logic [7:0] distance(input logic [7:0] count);
        return (count >= TARGET) ? count - TARGET : TARGET - count;
    endfunction

    assign result_distance = distance(counts[result]);
    assign trial_distance  = distance(window_count);

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // Outside a search the flops hold once its last pulses have cleared. The
    // gate is open in reset, as the self-test's is.
    clock_gate gate (
        .clk    (ref_clk),
        .enable (!rst_n || busy || start || window_start || done),
        .gated  (search_clk)
    );

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // A band whose count reaches the target runs at or above it, so the search
    // ends on the slowest such band and then tries the next slower one.
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            neighbour    <= 1'b0;
            bit_mask     <= 4'b1000;
            result       <= '0;
            result_valid <= 1'b0;
            band         <= MID_BAND;
            window_start <= 1'b0;
            done         <= 1'b0;
            counted      <= '0;
            for (int index = 0; index < 16; index++)
                counts[index] <= '0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;

            if (abort) begin
                busy <= 1'b0;
            end else if (start) begin
                busy         <= 1'b1;
                neighbour    <= 1'b0;
                bit_mask     <= 4'b1000;
                result       <= '0;
                result_valid <= 1'b0;
                band         <= MID_BAND;
                window_start <= 1'b1;
                counted      <= '0;
            end else if (busy && window_done) begin
                counts[band]  <= window_count;
                counted[band] <= 1'b1;

                if (!neighbour) begin
                    if (window_count >= TARGET) begin
                        result       <= band;
                        result_valid <= 1'b1;
                    end

                    if (bit_mask != 4'b0001) begin
                        bit_mask     <= bit_mask >> 1;
                        band         <= ((window_count >= TARGET) ? band : result) | (bit_mask >> 1);
                        window_start <= 1'b1;
                    end else begin
                        neighbour <= 1'b1;
                        if (window_count >= TARGET || result_valid) begin
                            if (((window_count >= TARGET) ? band : result) == 4'd15) begin
                                band <= 4'd15;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end else begin
                                band         <= ((window_count >= TARGET) ? band : result) + 1'b1;
                                window_start <= 1'b1;
                            end
                        end else begin
                            band         <= 4'd0;
                            window_start <= 1'b1;
                        end
                    end
                end else begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (result_valid && result_distance <= trial_distance)
                        band <= result;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Band step in LSB
    // -------------------------------------------------------------------------
    // A count is 1/64 of f, about 20 LSB of the DAC at 0.080% a code. Without
    // both counts the band plan's step stands in.
    assign pair_slower   = pair_band + 1'b1;
    assign faster        = counts[pair_band];
    assign slower        = counts[pair_slower];
    assign difference    = faster - slower;
    assign measured_step = {4'd0, difference} * {4'd0, COUNT_LSB};
    assign default_step  = 8'd67 - {3'b000, pair_band, 1'b0};

    assign measured = counted[pair_band] && counted[pair_slower] && faster > slower;
    assign pair_step = !measured                ? default_step :
                       (measured_step > 12'd255) ? 8'd255       : measured_step[7:0];

endmodule
