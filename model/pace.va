// =============================================================================
// pace.va              time step bound from a schedule
// =============================================================================
`include "disciplines.vams"

// While the input is high the time step is at most fine, while it is low at
// most coarse. It draws no current: it only bounds the step.
module pace(p);
    input p;
    electrical p;

    parameter real fine   = 20e-12;
    parameter real coarse = 100e-12;

    analog begin
        I(p) <+ 0;
        if (V(p) > 0.5)
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
