`timescale 1ps/1ps

// Loop testbench: gate, track and align closed around a behavioural ring and detector
module tb_loops;

    localparam time HalfPeriod  = 6667;
    localparam real DriftPerLsb = 2.0;   // ps per reference cycle for one fine LSB
    localparam real DlyLsb      = 1.5;   // ps
    localparam real InjectGain  = 0.6;   // share of the phase error one pulse removes
    localparam int  FirstStep   = 2;     // acquisition step of the default controller, LSB

    // start-up timeline of the default controller, rising edges after reset release
    localparam int RunEdge         = 11;
    localparam int FirstGatedEdge  = 15;
    localparam int TrackingEdge    = 24;
    localparam int FirstLongGated  = 35;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       early = 1'b0;
    logic [2:0] preset_band = 3'd2;
    logic [5:0] preset_coarse = 6'd20;
    logic [6:0] preset_fine;
    logic [7:0] preset_dly;
    logic [4:0] preset_trim = 5'd16;
    logic [3:0] preset_lag = 4'd0;

    logic [2:0] band;
    logic [5:0] coarse;
    logic [6:0] fine;
    logic [7:0] dly;
    logic [4:0] trim;
    logic       inj_en;
    logic       arm;
    logic       dcc_clk;
    logic       dcc_chop;
    logic       tracking;

    nemil_ctrl dut (.*);

    always #HalfPeriod ref_clk = !ref_clk;

    int failures = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t: %s", $time, what);
    endtask

    function automatic int saturate(int code);
        return code > 255 ? 255 : code;
    endfunction

    // hidden errors of the stand-in
    real fine_target;     // fine code at which the ring runs at exactly 8 x ref
    real offset;          // detector path offset, ps
    real phase = 0.0;     // divided edge against its injected position, ps
    bit  scripted = 1'b0; // detector alternates its sign instead of reading the ring
    bit  injected_sign = 1'b0;

    // mid-cycle copies, so that each edge sees the codes of the cycle before it
    logic [6:0] fine_mid;
    logic [6:0] whole_mid;
    real        acc_mid;
    logic       track_run_mid;
    logic [7:0] base_mid;
    logic       inj_mid;
    logic       tracking_mid;
    logic       tracking_held;
    logic       aligned_mid;
    logic       run_mid;
    logic       arm_mid;
    bit         present_armed = 1'b0;

    // decision history, index 0 is the latest edge
    logic pulse [0:1];
    logic decision [0:1];
    logic valid [0:1];
    int   shown [0:1];

    // edges since reset release and the start-up timeline
    int edge_count = 0;
    int run_edge = 0;
    int first_gated_edge = 0;
    int tracking_edge = 0;
    int first_long_gated = 0;

    // presentation counts
    int gated_edges = 0;
    int lagged_edges = 0;
    int saturated_edges = 0;
    int paired_gated = 0;

    // The trim may move only while ref_clk is low, because the ref_pd edge
    // follows the rising edge by 300 to 900 ps.
    always @(dly)
        if (rst_n === 1'b1 && ref_clk !== 1'b0)
            fail($sformatf("dly changed to %0d while ref_clk was high", dly));

    // ring and detector
    // The pulse at an edge follows inj_en retimed on the falling edge before it,
    // and the detector sees the trim presented at that edge.
    always @(posedge ref_clk) begin
        real t;
        int expected;
        edge_count++;
        pulse[1]    = pulse[0];
        decision[1] = decision[0];
        valid[1]    = valid[0];
        shown[1]    = shown[0];
        pulse[0]    = inj_mid;
        valid[0]    = run_mid;
        shown[0]    = int'(dly);

        // dly + lag for exactly the gated edge
        if (rst_n && present_armed) begin
            expected = saturate(int'(base_mid) + (inj_mid ? 0 : int'(preset_lag)));
            if (int'(dly) != expected)
                fail($sformatf("dly %0d presented at %s edge, expected %0d",
                               dly, inj_mid ? "an injected" : "a gated", expected));
            if (!inj_mid) begin
                gated_edges++;
                lagged_edges += int'(dly) != int'(base_mid);
                saturated_edges += int'(base_mid) + int'(preset_lag) > 255;
                if (first_gated_edge == 0)
                    first_gated_edge = edge_count;
                if (tracking_mid && first_long_gated == 0 && dut.u_gate.long_period)
                    first_long_gated = edge_count;
                // In tracking the gated trim is the last injected one plus the lag.
                if (tracking_held) begin
                    paired_gated++;
                    if (int'(dly) != saturate(shown[1] + int'(preset_lag)))
                        fail($sformatf("gated trim %0d against %0d on the injected edge before",
                                       dly, shown[1]));
                end
            end
        end

        phase = phase - (real'(fine_mid) - fine_target) * DriftPerLsb;
        if (pulse[0])
            phase = phase * (1.0 - InjectGain);
        t = offset + phase - real'(dly) * DlyLsb;
        decision[0] = t < 0.0;
        if (scripted) begin
            // The gated sign is the opposite of the injected one before it, so every
            // gated sample counts.
            if (pulse[0]) begin
                injected_sign = !injected_sign;
                decision[0] = injected_sign;
            end else
                decision[0] = !injected_sign;
        end
        #100 early = decision[0];
    end

    // gating bookkeeping
    int  since_low = -1;
    int  expected_period = 4;
    int  arm_cycles = 0;
    int  cycle = 0;
    int  fine_error_max = 0;
    int  dly_error_max = 0;
    int  settle_from = 0;
    int  fine_goal;
    int  dly_goal;
    int  acq_step = FirstStep;
    int  first_acq_step = 0;
    int  last_sign = 0;
    int  align_run = -1;
    int  align_sign = 0;
    int  align_step;
    int  injected_sign_last = 1;
    int  counted_gated = 0;
    int  held_gated = 0;
    bit  held_first = 0;
    int  tracking_align_updates = 0;
    int  tracking_align_holds = 0;
    real dither_error = 0.0;

    always @(negedge ref_clk) begin
        int d_fine;
        int d_dly;
        int sign;
        cycle++;

        // loop updates made at the last rising edge, on the decision of the edge before it
        // The DAC code is dithered, so the integrator's whole part is compared.
        d_fine = int'(dut.u_track.whole) - int'(whole_mid);
        d_dly  = int'(dut.u_align.dly_base) - int'(base_mid);
        sign   = decision[1] ? -1 : 1;
        if (rst_n && valid[1] && pulse[1] !== 1'bx) begin
            if (!pulse[1]) begin
                if (d_dly != 0)
                    fail("dly moved on a gated sample");
                // a gated sample that agrees with the injected one before it is not counted
                if (sign == injected_sign_last) begin
                    if (d_fine != 0)
                        fail("fine moved on a gated sample that agrees with the injected one");
                    // and ends an acquisition gear as a reversal does
                    if (!tracking_mid && aligned_mid) begin
                        acq_step = acq_step / 2;
                        if (first_acq_step == 0)
                            held_first = 1;
                    end
                    held_gated++;
                end else begin
                    counted_gated++;
                    // each reversal of the counted sign halves the acquisition step
                    if (!tracking_mid && last_sign != 0 && sign != last_sign)
                        acq_step = acq_step / 2;
                    if (!aligned_mid && d_fine != 0)
                        fail("fine moved before the first alignment");
                    else if (aligned_mid && !tracking_mid && !tracking && d_fine != acq_step * sign
                        && !(d_fine * sign >= 0 && (dut.u_track.whole == 0 || dut.u_track.whole == 127)))
                        fail($sformatf("acquisition step %0d, expected %0d", d_fine, acq_step * sign));
                    if (aligned_mid && !tracking_mid && first_acq_step == 0)
                        first_acq_step = d_fine * sign;
                    if (!tracking_mid && aligned_mid)
                        last_sign = sign;
                    if ((tracking_mid || tracking) && (d_fine * sign < 0 || d_fine * sign > 2))
                        fail($sformatf("tracking step %0d on sign %0d", d_fine, sign));
                end
            end else begin
                injected_sign_last = sign;
                if (d_fine != 0)
                    fail("fine moved on an injected sample");
                if (!tracking_mid || !inj_mid) begin
                    // a run of equal signs lengthens the step: 1, 1, 2, then 4 LSB
                    align_run  = (align_sign == sign) ? align_run + 1 : 0;
                    align_sign = sign;
                    align_step = align_run <= 1 ? 1 : (align_run == 2 ? 2 : 4);
                    if (d_dly != align_step * sign
                        && !((dut.u_align.dly_base == 0 || dut.u_align.dly_base == 255) && d_dly * sign >= 0))
                        fail($sformatf("alignment step %0d, expected %0d", d_dly, align_step * sign));
                    // in tracking the sample was made with the trim it now moves
                    if (tracking_mid) begin
                        tracking_align_updates++;
                        if (shown[1] != int'(base_mid))
                            fail($sformatf("alignment sample made at %0d, integrator at %0d",
                                           shown[1], base_mid));
                    end
                end else if (d_dly != 0)
                    fail("dly moved on an injected sample not followed by a gated one");
                else
                    tracking_align_holds++;
            end
        end else if (rst_n && (d_fine != 0 || d_dly != 0) && run_mid === 1'b1)
            fail("code moved without a valid sample");

        // The DAC code follows the accumulator of the edge before, as a
        // sigma-delta sequence, so its running sum stays within one LSB of
        // the accumulator's. At the top rail the carry is dropped.
        if (rst_n && dut.u_track.run && track_run_mid === 1'b1 && whole_mid != 7'd127) begin
            dither_error += real'(fine) - acc_mid;
            if (fine !== whole_mid && fine !== whole_mid + 7'd1)
                fail($sformatf("fine %0d with the integrator at %0d", fine, whole_mid));
            if (dither_error >= 1.0 || dither_error <= -1.0)
                fail($sformatf("fine's running sum %.3f LSB off the accumulator's", dither_error));
        end

        // one gated cycle in G, G taken when a period starts
        if (rst_n && !dut.run && inj_en !== 1'b1)
            fail("inj_en low before the loops start");
        if (rst_n && dut.run) begin
            if (inj_en === 1'b0) begin
                if (since_low == 0)
                    fail("inj_en low for two cycles");
                else if (since_low > 0 && since_low + 1 != expected_period)
                    fail($sformatf("gating period %0d, expected %0d", since_low + 1, expected_period));
                since_low = 0;
            end else if (since_low >= 0)
                since_low++;
        end
        if (inj_mid === 1'b0)
            expected_period = tracking_mid ? 8 : 4;

        // arm length
        if (arm === 1'b1) begin
            arm_cycles++;
            if (inj_en !== 1'b1)
                fail("inj_en low while arm is asserted");
        end

        // start-up timeline
        if (rst_n && dut.run && run_edge == 0)
            run_edge = edge_count;
        if (rst_n && tracking && tracking_edge == 0)
            tracking_edge = edge_count;

        // convergence over the tail of a case
        if (cycle >= settle_from && settle_from > 0) begin
            int ef;
            int ed;
            ef = int'(fine) - fine_goal;
            ed = int'(dut.u_align.dly_base) - dly_goal;
            if (ef < 0) ef = -ef;
            if (ed < 0) ed = -ed;
            if (fine_goal >= 0 && ef > fine_error_max) fine_error_max = ef;
            if (dly_goal >= 0 && ed > dly_error_max) dly_error_max = ed;
        end

        fine_mid      = fine;
        whole_mid     = dut.u_track.whole;
        track_run_mid = dut.u_track.run;
        acc_mid       = real'(dut.u_track.acc) / real'(1 << $bits(dut.u_track.residue));
        base_mid      = dut.u_align.dly_base;
        inj_mid       = inj_en;
        tracking_held = tracking_mid && tracking;
        tracking_mid  = tracking;
        aligned_mid   = dut.aligned;
        run_mid       = dut.run;
        arm_mid       = arm;
        present_armed = rst_n;
    end

    // The loops settle where the gated sample, taken at dly + lag, sits at the
    // threshold, so the ring runs lag trim steps a cycle slow and the injected
    // edges sit (1 - gain) / gain of that drift late. A code at a rail is checked
    // against the rail, and the other code of that case is left unchecked (goal -1),
    // because a railed loop leaves a residual in every sample.
    task automatic run_case(string name, int fine_start, real fine_hidden, int dly_start,
                            real dly_hidden, int lag, int cycles, int want_tracking,
                            bit script = 1'b0);
        real fine_settled;
        real dly_settled;
        rst_n = 1'b0;
        preset_fine = 7'(fine_start);
        preset_dly  = 8'(dly_start);
        preset_lag  = 4'(lag);
        fine_target = fine_hidden;
        offset      = dly_hidden * DlyLsb;
        scripted    = script;
        phase       = 0.0;
        since_low   = -1;
        acq_step    = FirstStep;
        first_acq_step = 0;
        last_sign   = 0;
        align_run   = -1;
        align_sign  = 0;
        injected_sign_last = 1;
        counted_gated = 0;
        held_gated = 0;
        held_first = 0;
        expected_period = 4;
        arm_cycles  = 0;
        settle_from = 0;
        fine_error_max = 0;
        dly_error_max  = 0;
        gated_edges = 0;
        lagged_edges = 0;
        saturated_edges = 0;
        paired_gated = 0;
        tracking_align_updates = 0;
        tracking_align_holds = 0;
        dither_error = 0.0;
        run_edge = 0;
        first_gated_edge = 0;
        tracking_edge = 0;
        first_long_gated = 0;
        fine_settled = fine_hidden - lag * DlyLsb / DriftPerLsb;
        dly_settled  = dly_hidden + lag * (1.0 - InjectGain) / InjectGain;
        fine_goal = int'(fine_settled);
        dly_goal  = int'(dly_settled);
        if (fine_settled < 0.0 || fine_settled > 127.0) begin
            fine_goal = fine_settled < 0.0 ? 0 : 127;
            dly_goal  = -1;
        end
        if (dly_settled < 0.0 || dly_settled > 255.0) begin
            dly_goal  = dly_settled < 0.0 ? 0 : 255;
            fine_goal = -1;
        end
        if (script) begin
            fine_goal = -1;
            dly_goal  = -1;
        end
        repeat (3) @(posedge ref_clk);
        #3000 rst_n = 1'b1;
        edge_count = 0;

        repeat (8) @(posedge ref_clk);
        if (fine !== preset_fine || dly !== preset_dly)
            fail($sformatf("%s: presets not loaded (fine %0d, dly %0d)", name, fine, dly));

        settle_from = cycle + cycles - 400;
        repeat (cycles) @(posedge ref_clk);
        settle_from = 0;

        if (arm_cycles != 2)
            fail($sformatf("%s: arm high for %0d cycles", name, arm_cycles));
        if (run_edge != RunEdge || first_gated_edge != FirstGatedEdge)
            fail($sformatf("%s: run at edge %0d and first gated edge %0d, expected %0d and %0d",
                           name, run_edge, first_gated_edge, RunEdge, FirstGatedEdge));
        if (want_tracking >= 0 && tracking !== 1'(want_tracking))
            fail($sformatf("%s: tracking %b", name, tracking));
        if (want_tracking == 1 && (tracking_align_updates == 0 || tracking_align_holds == 0 || paired_gated == 0))
            fail($sformatf("%s: tracking left the alignment sampling unexercised", name));
        if (first_acq_step != 0 && first_acq_step != FirstStep && !held_first)
            fail($sformatf("%s: first acquisition step %0d, expected %0d", name, first_acq_step, FirstStep));
        if (gated_edges == 0)
            fail($sformatf("%s: no gated edge", name));
        if (lag == 0 && lagged_edges != 0)
            fail($sformatf("%s: lag 0 moved dly on %0d gated edges", name, lagged_edges));
        if (fine_goal >= 0 && fine_error_max > 2)
            fail($sformatf("%s: fine off its goal %0d by up to %0d", name, fine_goal, fine_error_max));
        if (dly_goal >= 0 && dly_error_max > 2)
            fail($sformatf("%s: dly off its goal %0d by up to %0d", name, dly_goal, dly_error_max));
        $display("%-26s lag %2d  fine %3d (goal %3d, worst %0d)  dly %3d (goal %3d, worst %0d)  tracking %b  first step %0d  saturated %0d  gated counted %0d held %0d",
                 name, lag, fine, fine_goal, fine_error_max, dut.u_align.dly_base, dly_goal,
                 dly_error_max, tracking, first_acq_step, saturated_edges, counted_gated, held_gated);
    endtask

    initial begin
        preset_fine = 7'd64;
        preset_dly  = 8'd128;
        fine_target = 64.0;
        offset      = 0.0;
        fine_mid    = 7'd64;
        track_run_mid = 1'b0;
        base_mid    = 8'd128;
        inj_mid     = 1'b1;
        tracking_mid  = 1'b0;
        tracking_held = 1'b0;
        aligned_mid   = 1'b0;
        run_mid     = 1'b0;
        arm_mid     = 1'b0;
        pulse[0] = 1'b1; pulse[1] = 1'b1;
        decision[0] = 1'b0; decision[1] = 1'b0;
        valid[0] = 1'b0; valid[1] = 1'b0;
        shown[0] = 128; shown[1] = 128;

        // no lag, as before the set lag
        run_case("ring slow, dly short", 40, 80.4, 100, 140.3, 0, 3000, 1);
        run_case("ring fast, dly long", 100, 62.7, 200, 60.6, 0, 3000, 1);
        run_case("both near", 70, 70.5, 90, 91.2, 0, 2000, 1);
        run_case("dly against fine", 40, 80.2, 200, 140.5, 0, 5000, 1);
        run_case("fine at top rail", 120, 150.0, 30, 20.4, 0, 2000, 0);
        // At the bottom rail a misaligned dly can flip the gated sign twice in
        // acquisition, so this case may end in either gear.
        run_case("fine at bottom rail", 8, -6.0, 30, 50.4, 0, 2000, -1);
        // With dly at its rail the injected sign never reverses, so the frequency loop
        // never starts and fine stays at its preset.
        run_case("dly at top rail", 60, 61.3, 240, 270.0, 0, 2000, 0);

        // set lag
        run_case("lag 4, ring slow", 40, 80.4, 100, 140.3, 4, 3000, 1);
        run_case("lag 4, ring fast", 100, 62.7, 200, 60.6, 4, 3000, 1);
        run_case("lag 4, both near", 70, 70.5, 90, 91.2, 4, 2000, 1);
        run_case("lag 5, dly against fine", 40, 80.2, 200, 140.5, 5, 5000, 1);
        run_case("lag 15, both near", 70, 80.5, 90, 91.2, 15, 3000, 1);
        run_case("lag 15, dly at top rail", 60, 61.3, 248, 270.0, 15, 2000, 0);

        // earliest start-up, with the detector alternating on both kinds of sample
        run_case("timeline", 64, 64.0, 128, 128.0, 4, 200, 1, 1'b1);
        if (tracking_edge != TrackingEdge || first_long_gated != FirstLongGated)
            fail($sformatf("timeline: tracking at edge %0d and first G = 8 gated edge %0d, expected %0d and %0d",
                           tracking_edge, first_long_gated, TrackingEdge, FirstLongGated));
        $display("timeline: run after edge %0d, first gated edge %0d, tracking after edge %0d, first G = 8 gated edge %0d",
                 run_edge, first_gated_edge, tracking_edge, first_long_gated);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
