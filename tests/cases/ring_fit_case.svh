// Fit of the behavioural ring for tests/rtl/tb_ring_div8.sv, written for the
// test with round numbers (not from a run).
localparam real FINE_REF = 74.0;
localparam real PERIOD_REF_PS = 1600.0;
localparam real PERIOD_SLOPE_PS = -0.25;
localparam real P0_TO_DIV_PS = 700.0;
localparam real DRIVER_RISE_PS = 40.0;
localparam real DRIVER_FALL_PS = 30.0;
localparam real WIDTH_PS = 100.0;
localparam real REF_EDGE_PS = 0.0;
localparam real TREF_PS = 12800.0;
localparam real CENTRE_DELAY_PS = 500.0;
localparam real START_TAU_PS = -100.0;
function automatic real advance_ps(input real tau);
    if (tau <= -350.0) return 0.0;
    if (tau < -300.0) return 0.0;
    if (tau < -200.0) return 0.0 + 10.0 * (tau + 300.0) / 100.0;
    if (tau < -100.0) return 10.0 + 20.0 * (tau + 200.0) / 100.0;
    if (tau < 0.0) return 30.0 + 20.0 * (tau + 100.0) / 100.0;
    return 50.0;
endfunction
