// =============================================================================
// logic_ring_check.svh ring settings behind the output gate, lock only in TRACK
// =============================================================================
// Included inside the logic benches' modules, which give ref_clk, rst_n, dut,
// band, code, range, pd_n, fast, out_en, lock, state(), check() and the state
// codes. case_begin calls ring_reset and case_end calls ring_end.

// band, code, range, pd_n and fast move only after out_en has been low
// for a full REF cycle, but for TRACK's own code updates and rail steps
int    ring_early;
string ring_early_first;
int    lock_outside;
int    lock_outside_state;
logic [15:0] ring_before  = 'x;
int          state_before = -1;
logic        gate_before  = 1'b0;

task automatic ring_reset();
    ring_early         = 0;
    ring_early_first   = "none";
    lock_outside       = 0;
    lock_outside_state = -1;
endtask

function automatic bit output_state(input int code_state);
    return code_state == TRACK || code_state == FREEZE || code_state == REALIGN;
endfunction

always @(posedge ref_clk) begin
    #1;
    if (rst_n === 1'b1 && dut.ref_rst_n === 1'b1) begin
        if (gate_before === 1'b1 && {band, code, range, pd_n, fast} !== ring_before
            && !(output_state(state_before) && output_state(state()))) begin
            if (ring_early == 0)
                ring_early_first = $sformatf("state %0d to %0d", state_before, state());
            ring_early++;
        end
        if (lock !== 1'b0 && state() != TRACK) begin
            if (lock_outside == 0)
                lock_outside_state = state();
            lock_outside++;
        end
    end
    ring_before  = {band, code, range, pd_n, fast};
    state_before = state();
    gate_before  = out_en;
end

task automatic ring_end();
    check(ring_early == 0,
          $sformatf("ring settings held while out_en was high at the last edge (%0d moves, first %s)",
                    ring_early, ring_early_first));
    check(lock_outside == 0,
          $sformatf("lock only in TRACK (%0d cycles outside, first in state %0d)",
                    lock_outside, lock_outside_state));
endtask
