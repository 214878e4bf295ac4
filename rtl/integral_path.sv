// =============================================================================
// integral_path.sv     integral accumulator and noise-shaped DAC code
// =============================================================================

module integral_path #(
    parameter logic [7:0] RESET_CODE = 8'd128
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        hold,
    input  logic        load,
    input  logic [7:0]  preset_code,
    input  logic        early,
    input  logic [3:0]  step_select,
    input  logic [3:0]  run_step_select,
    input  logic        run_early,
    input  logic        take_back,
    output logic [17:0] accumulator,
    output logic [7:0]  code
);

    localparam int         FRACTION_BITS       = 10;
    localparam int         WIDTH               = 18;
    localparam logic [3:0] STEP_SELECT_MAXIMUM = 4'd12;

    logic [3:0]               raise_select;
    logic [3:0]               lower_select;
    logic [3:0]               raise_shift;
    logic [3:0]               lower_shift;
    logic [WIDTH-1:0]         raise_unit;
    logic [WIDTH-1:0]         lower_unit;
    logic [WIDTH-1:0]         run_unit;
    logic [WIDTH-1:0]         returned;
    logic [WIDTH-1:0]         raise_step;
    logic [WIDTH-1:0]         lower_step;
    logic [WIDTH:0]           raised;
    logic [WIDTH:0]           lowered;
    logic [WIDTH-1:0]         raised_limited;
    logic [WIDTH-1:0]         lowered_limited;
    logic [WIDTH-1:0]         accumulator_next;
    logic [FRACTION_BITS-1:0] residue;
    logic [FRACTION_BITS-1:0] residue_in;
    logic [WIDTH:0]           shaped;
    logic [7:0]               code_next;

    // -------------------------------------------------------------------------
    // Saturating accumulator
    // -------------------------------------------------------------------------
    // A sign that continues the run takes the run's step and a reversed sign
    // the plain one. Both steps and the run's sign come from flops, so the
    // late sign still only chooses between the two sums.
    assign raise_select = run_early ? run_step_select : step_select;
    assign lower_select = run_early ? step_select : run_step_select;
    assign raise_shift  = (raise_select > STEP_SELECT_MAXIMUM) ? STEP_SELECT_MAXIMUM : raise_select;
    assign lower_shift  = (lower_select > STEP_SELECT_MAXIMUM) ? STEP_SELECT_MAXIMUM : lower_select;

    // The one-hot steps are decoded by compares, not shifts: synthesis shares
    // two shifts that serve exclusive branches and would steer the shared
    // shift by the late sign, ahead of the adder.
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : steps
        assign raise_unit[bit_index] = {1'b0, raise_shift} == 5'(bit_index);
        assign lower_unit[bit_index] = {1'b0, lower_shift} == 5'(bit_index);
        assign run_unit[bit_index]   = {1'b0, run_step_select} == 5'(bit_index);
    end

    // A sign that reverses a geared run also takes back the run's last three
    // steps. The proportional path holds the phase a few cycles behind the
    // frequency, so the sign turns about three steps past the right code, and
    // without the take-back the walk back can hold one sign for a whole window.
    // take_back is set only where the run's step is above the plain one, so the
    // three one-hot terms never share a bit and an OR adds them without an adder.
    assign returned   = take_back ? run_unit | {run_unit[WIDTH-2:0], 1'b0} : '0;
    assign raise_step = raise_unit | (run_early ? '0 : returned);
    assign lower_step = lower_unit | (run_early ? returned : '0);

    assign raised       = {1'b0, accumulator} + {1'b0, raise_step};
    assign lowered      = {1'b0, accumulator} - {1'b0, lower_step};

    assign raised_limited  = raised[WIDTH]  ? {WIDTH{1'b1}} : raised[WIDTH-1:0];
    assign lowered_limited = lowered[WIDTH] ? {WIDTH{1'b0}} : lowered[WIDTH-1:0];

    // load over hold over enable
    always_comb begin
        if (load)
            accumulator_next = {preset_code, {FRACTION_BITS{1'b0}}};
        else if (hold || !enable)
            accumulator_next = accumulator;
        else if (early)
            accumulator_next = raised_limited;
        else
            accumulator_next = lowered_limited;
    end

    // -------------------------------------------------------------------------
    // First-order noise shaper
    // -------------------------------------------------------------------------
    // The fraction left over from the last code is added back before truncation.
    // A sum past 255 is clipped, because the next code up would read as 0 in an
    // 8-bit DAC. The sum never goes below the accumulator, so the lower rail
    // cannot wrap.
    assign residue_in = load ? {FRACTION_BITS{1'b0}} : residue;
    assign shaped     = {1'b0, accumulator_next} + {{(WIDTH + 1 - FRACTION_BITS){1'b0}}, residue_in};
    assign code_next  = shaped[WIDTH] ? 8'd255 : shaped[WIDTH-1:FRACTION_BITS];

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {RESET_CODE, {FRACTION_BITS{1'b0}}};
            residue     <= {FRACTION_BITS{1'b0}};
            code        <= RESET_CODE;
        end else if (load || !hold) begin
            accumulator <= accumulator_next;
            residue     <= shaped[FRACTION_BITS-1:0];
            code        <= code_next;
        end
    end

endmodule
