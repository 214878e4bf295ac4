// =============================================================================
// clock_gate.sv        integrated clock gate on the kit's dlclkp
// =============================================================================

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    // The cell's latch and AND. The latch is closed while the clock is high,
    // so an enable changed on a rising edge reaches the gated clock after the
    // next falling edge. Icarus and Verilator both raise the AND's output in
    // the clock's own step, before any flop updates, so the gated flops take
    // each edge together with the ungated ones.
    logic latched;

    always_latch
        if (!clk)
            latched = enable;

    assign gated = clk & latched;
`endif

endmodule
