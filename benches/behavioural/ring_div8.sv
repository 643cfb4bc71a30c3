`timescale 1ps/1fs

// Behavioural ring oscillator and divide-by-8 for the settling run of the
// loop bench, fitted to the ring's own decks at the run's corner. The ring is
// the list of p0's falling edges: each comes one period after the last, the
// period following the fine code as measured, and an injection pulse moves
// every later edge earlier by the advance that the phase-response deck
// measured for a pulse at that phase. The divider counts p0's falls like the
// Johnson counter and restarts on a pulse while arm is high.
//
// ring_fit.svh, written by nemil.settle into the run folder, defines:
//   FINE_REF, PERIOD_REF_PS, PERIOD_SLOPE_PS  period at fine = FINE_REF and
//                                             its change a fine LSB
//   P0_TO_DIV_PS   p0's fall to the divided edge, tap and divider included
//   DRIVER_RISE_PS, DRIVER_FALL_PS  bridge and driver delay from an output
//                  event to div's 50 % crossing, taken off every div event
//   WIDTH_PS       injection pulse width at half height
//   REF_EDGE_PS, TREF_PS, CENTRE_DELAY_PS  the reference source's first 50 %
//                  crossing, its period, and the pulse generator's delay from
//                  it to the pulse centre. The bridge that brings inj in
//                  sees its edge only at the next analog time point, up to a
//                  step late, so the pulse centre is taken on this grid.
//   START_TAU_PS   tau of the first pulse, which places the ring's phase
//   function advance_ps(tau)  advance of p0 for a pulse whose centre comes
//                  tau before p0's natural fall (negative tau: after it)
module ring_div8 (
    input  logic [6:0] fine,
    input  logic       inj,
    input  logic       arm,
    output logic       p0,
    output logic       div
);
`include "ring_fit.svh"

    // the tap edge that the divider's restart takes as E0 must come this long after inj
    localparam real CAPTURE_PS = 20.0;

    real period_ps;
    real t_fall;        // next fall of p0
    real t_last;        // last fall of p0
    real t_rise;        // pending rise of p0, or -1
    real t_div;         // pending div event, or -1
    logic div_level;    // level of the pending div event
    int  count;         // Johnson phase, 0 at the fall whose tap edge raises div
    int  cycle;         // falls so far
    bit  started;
    event wake;

    function automatic real period_of(input logic [6:0] code);
        if ($isunknown(code))
            return PERIOD_REF_PS;
        return PERIOD_REF_PS + PERIOD_SLOPE_PS * (real'(code) - FINE_REF);
    endfunction

    initial begin
        p0 = 1'b1;
        div = 1'b0;
        div_level = 1'b0;
        period_ps = PERIOD_REF_PS;
        t_fall = 0.5 * PERIOD_REF_PS;
        t_last = t_fall - PERIOD_REF_PS;
        t_rise = -1.0;
        t_div = -1.0;
        count = 0;
        cycle = 0;
        started = 1'b0;
        // the code that the bench drives at time zero
        #0 period_ps = period_of(fine);
    end

    // one loop over the events of the ring and the divider
    always begin : events
        real t_next;
        t_next = t_fall;
        if (t_rise >= 0.0 && t_rise < t_next)
            t_next = t_rise;
        if (t_div >= 0.0 && t_div < t_next)
            t_next = t_div;
        if (t_next > $realtime) begin
            fork
                #(t_next - $realtime);
                @(wake);
            join_any
            disable fork;
        end
        if (t_div >= 0.0 && $realtime >= t_div - 1e-3) begin
            div = div_level;
            t_div = -1.0;
            $display("ring_div8 div %0d %.3f", div_level, $realtime);
        end
        if (t_rise >= 0.0 && $realtime >= t_rise - 1e-3) begin
            p0 = 1'b1;
            t_rise = -1.0;
        end
        if ($realtime >= t_fall - 1e-3) begin
            p0 = 1'b0;
            t_last = t_fall;
            t_rise = t_fall + 0.5 * period_ps;
            cycle = cycle + 1;
            count = (count + 1) % 8;
            // s0 is high for the four tap edges from the one that raises it
            if ((count < 4) != div_level) begin
                div_level = (count < 4);
                t_div = t_fall + P0_TO_DIV_PS - (div_level ? DRIVER_RISE_PS : DRIVER_FALL_PS);
            end
            t_fall = t_fall + period_ps;
        end
    end

    // a new fine code scales what is left of the cycle in progress
    always @(fine) begin
        real next_period;
        next_period = period_of(fine);
        if (t_fall > $realtime)
            t_fall = $realtime + (t_fall - $realtime) * next_period / period_ps;
        period_ps = next_period;
        -> wake;
    end

    always @(posedge inj) begin : pulse
        real t_centre, tau, shift;
        bit on_next;
        real t_pulse, cycles;
        cycles = ($realtime - REF_EDGE_PS - CENTRE_DELAY_PS) / TREF_PS;
        t_centre = REF_EDGE_PS + CENTRE_DELAY_PS + $floor(cycles + 0.5) * TREF_PS;
        t_pulse = t_centre - 0.5 * WIDTH_PS;

        // The first pulse places the ring's phase.
        if (!started) begin
            started = 1'b1;
            if (t_centre + START_TAU_PS > $realtime) begin
                t_fall = t_centre + START_TAU_PS;
                t_last = t_fall - period_ps;
            end else begin
                t_last = t_centre + START_TAU_PS;
                t_fall = t_last + period_ps;
            end
            if (t_last + 0.5 * period_ps > $realtime) begin
                p0 = 1'b0;
                t_rise = t_last + 0.5 * period_ps;
            end else begin
                p0 = 1'b1;
                t_rise = -1.0;
            end
        end

        // The pulse acts on the fall within a quarter period after it, or
        // else on the fall before it.
        on_next = (t_fall - t_centre) < 0.25 * period_ps;
        tau = on_next ? t_fall - t_centre : t_last - t_centre;
        shift = advance_ps(tau);
        $display("ring_div8 pulse %.3f %.3f %.3f", t_pulse, tau, shift);

        // Every later edge comes earlier by the advance.
        t_fall = t_fall - shift;
        if (t_fall < $realtime)
            t_fall = $realtime;
        if (t_rise > $realtime)
            t_rise = t_rise - shift;
        if (t_div > $realtime)
            t_div = t_div - shift;

        // Restart: the first tap edge CAPTURE_PS after the pulse is E0, and
        // div rises on the eighth tap edge after it.
        if (arm === 1'b1) begin
            if (!on_next && t_last + 0.25 * period_ps >= $realtime + CAPTURE_PS)
                count = 0;
            else
                count = 7;
        end
        -> wake;
    end

endmodule
