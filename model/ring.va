// =============================================================================
// ring.va              ring oscillator law with a phase integrator
// =============================================================================
`include "disciplines.vams"

// a control bit read as a level from 0 to 1
`define LEVEL(x) min(max(x, 0.0), 1.0)

module ring_model(out, mon, vctrl, vref, hold, bias, mod, c7, c6, c5, c4, c3, c2, c1, c0,
                  b3, b2, b1, b0, r1, r0, supply, shift);
    output out, mon;
    input  vctrl, vref, hold, bias, mod, c7, c6, c5, c4, c3, c2, c1, c0, b3, b2, b1, b0, r1, r0, supply, shift;
    electrical out, mon, vctrl, vref, hold, bias, mod, c7, c6, c5, c4, c3, c2, c1, c0, b3, b2, b1, b0, r1, r0, supply,
               shift;
    electrical phase, phase_mon, supply_slow;

    // -------------------------------------------------------------------------
    // Law and output
    // -------------------------------------------------------------------------
    parameter real f0          = 1.0e9;
    parameter real range_ratio = 1.35;
    parameter real band_c      = 0.05;
    parameter real dac_span    = 0.14;
    parameter real dac_slope   = 0;
    parameter real delay       = 0;
    parameter real kv          = 0.5;
    // supply pushing per volt of supply deviation (the supply node), a fast
    // part and a slow part through a first-order lag of time constant push_tau;
    // the shift node adds its voltage as a fractional frequency change
    parameter real push_fast   = 0;
    parameter real push_slow   = 0;
    parameter real push_tau    = 1e-6 from (0:inf);
    parameter real prescale    = 4;
    parameter real monitor     = 32;
    parameter real hold_phase  = 0;
    parameter real high        = 1.8;
    parameter real sharpness   = 8;
    parameter real landing     = 0.2e-12;

    // phase in output cycles, scaled so the node current stays near 1 mA
    parameter real scale       = 1e-12;
    parameter real hold_rate   = 1e12;

    real code, band, trim, base, drive, pull, f, cycles, next_edge, swallow, settle, monitor_drive;

    analog begin
        code  = 128 * `LEVEL(V(c7)) + 64 * `LEVEL(V(c6)) + 32 * `LEVEL(V(c5)) + 16 * `LEVEL(V(c4))
              + 8 * `LEVEL(V(c3)) + 4 * `LEVEL(V(c2)) + 2 * `LEVEL(V(c1)) + `LEVEL(V(c0));
        band  = 8 * `LEVEL(V(b3)) + 4 * `LEVEL(V(b2)) + 2 * `LEVEL(V(b1)) + `LEVEL(V(b0));
        trim  = 2 * `LEVEL(V(r1)) + `LEVEL(V(r0));
        base  = f0 * pow(range_ratio, trim - 1) * (1 + dac_span * (1 + dac_slope * band) * code / 255)
              / (1 + band_c * band);
        // the lag's node current stays near 1 uA for a 10 mV deviation
        I(supply_slow) <+ 1e-4 * (push_tau * ddt(V(supply_slow)) + V(supply_slow) - V(supply));

        f     = base / (1 + delay * base) * (1 + kv * (V(vctrl) - V(vref))) * `LEVEL(V(bias))
              * (1 + push_fast * V(supply) + push_slow * V(supply_slow) + V(shift));
        if (f < 0)
            f = 0;

        // The output is the prescaler's: a cycle of prescale ring cycles, or
        // prescale + 1 while mod is high.
        swallow = `LEVEL(V(mod));
        drive   = f * ((1 - swallow) / prescale + swallow / (prescale + 1));

        // While hold is high, and at the operating point, the phase is held at
        // hold_phase, as the prescaler restarts when the divider is released.
        pull  = ($abstime > 0) ? `LEVEL(V(hold)) : 1;
        I(phase) <+ scale * (ddt(V(phase)) - (1 - pull) * drive + pull * hold_rate * (V(phase) - hold_phase))
                  + 1e-6 * scale * V(phase);

        V(out) <+ 0.5 * high * (1 + tanh(sharpness * sin(6.283185307179586 * V(phase))));

        // Monitor divider on the ring itself, free from the hold and the
        // swallow. Its edges land on any step: it only counts cycles.
        settle        = ($abstime > 0) ? 0 : 1;
        monitor_drive = f / monitor;
        I(phase_mon) <+ scale * (ddt(V(phase_mon)) - (1 - settle) * monitor_drive + settle * hold_rate * V(phase_mon))
                      + 1e-6 * scale * V(phase_mon);

        V(mon) <+ 0.5 * high * (1 + tanh(sharpness * sin(6.283185307179586 * V(phase_mon))));

        // A step lands just past each rising edge, so the bridge that reads the
        // output places the edge within the landing time.
        cycles = floor(V(phase)) + 1 - V(phase);
        if (drive > 0 && pull < 0.5) begin
            next_edge = cycles / drive;
            $bound_step(next_edge + landing);
        end
    end
endmodule
