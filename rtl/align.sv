`timescale 1ps/1ps

// Alignment integrator on the injected samples into dly_q, and the delay trim
// presented to the pulse generator. Early steps dly_q down and late steps it up,
// by 1, 1, 2, then 4 LSB along a run of equal signs, and the first reversal of
// the injected sign raises aligned. The trim is registered on the falling edge
// of ref_clk, from the same inj_en that the pulse generator retimes there, so
// it reads dly_q + lag for exactly the edge whose pulse is left out.
module align (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       tracking,
    input  logic       inj_en,
    input  logic       injected,
    input  logic       injected_last,
    input  logic       early,
    input  logic [7:0] preset_dly,
    input  logic [3:0] preset_lag,
    output logic [7:0] dly,
    output logic       aligned
);

    logic [7:0] dly_q;
    logic [7:0] dly_base;
    logic [7:0] dly_present;
    logic       present_loaded;
    logic update;
    logic have_sign;
    logic last_early;
    logic [1:0] run_length;
    logic [8:0] step;
    logic [8:0] down;
    logic [8:0] up;
    logic [8:0] lagged;

    // In tracking only the injected sample just before a gated edge counts. The
    // ring recovers from each gated cycle over several injected ones, and only the
    // last of them differs from the gated sample by exactly one free period.
    assign update = tracking ? injected_last : injected;

    // step from the run of equal signs, this sample included
    always_comb begin
        if (!have_sign || early != last_early || run_length == 2'd0)
            step = 9'd1;
        else if (run_length == 2'd1)
            step = 9'd2;
        else
            step = 9'd4;
        down = {1'b0, dly_q} - step;
        up   = {1'b0, dly_q} + step;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dly_q <= '0;
        else if (!run)
            dly_q <= preset_dly;
        else if (update) begin
            if (early)
                dly_q <= down[8] ? 8'd0 : down[7:0];
            else
                dly_q <= up[8] ? 8'd255 : up[7:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            run_length <= '0;
        else if (!run)
            run_length <= '0;
        else if (update) begin
            if (!have_sign || early != last_early)
                run_length <= '0;
            else if (run_length != 2'd3)
                run_length <= run_length + 2'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            aligned    <= 1'b0;
            have_sign  <= 1'b0;
            last_early <= 1'b0;
        end else if (!run) begin
            aligned    <= 1'b0;
            have_sign  <= 1'b0;
            last_early <= 1'b0;
        end else if (update) begin
            have_sign  <= 1'b1;
            last_early <= early;
            if (have_sign && early != last_early)
                aligned <= 1'b1;
        end
    end

    // set lag on the gated edge
    assign dly_base = run ? dly_q : preset_dly;
    assign lagged   = {1'b0, dly_base} + (inj_en ? 9'd0 : {5'd0, preset_lag});

    // The ref_pd edge comes 300 to 900 ps after the rising edge, while the trim
    // bank charges, so the trim may only change in the low half of ref_clk.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dly_present    <= '0;
            present_loaded <= 1'b0;
        end else begin
            dly_present    <= lagged[8] ? 8'd255 : lagged[7:0];
            present_loaded <= 1'b1;
        end
    end

    // The preset drives the trim until the first falling edge after reset.
    assign dly = present_loaded ? dly_present : preset_dly;

endmodule
