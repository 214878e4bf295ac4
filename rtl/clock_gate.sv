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
    // The cell's own latch and AND. The latch closes while the clock is high,
    // so an enable that its own domain changes on a rising edge reaches the
    // gated clock only after the next falling edge. The gated clock is a
    // continuous AND of the clock, so both simulators raise it in the same
    // step as the clock and the gated flops sample their inputs before any of
    // that edge's updates, as the ungated flops do.
    logic latched;

    always_latch
        if (!clk)
            latched = enable;

    assign gated = clk & latched;
`endif

endmodule
