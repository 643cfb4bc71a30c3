`timescale 1ps/1ps

// Reset test: every output of nemil_ctrl must be known while reset is asserted and after it
module tb_reset #(
    // 1 checks the controller built to start in its tracking gear
    parameter bit START_TRACKING = 1'b0
);

    localparam time HalfPeriod = 6667;

    logic       ref_clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       early = 1'b0;
    logic [2:0] preset_band = 3'd5;
    logic [5:0] preset_coarse = 6'd37;
    logic [6:0] preset_fine = 7'd90;
    logic [7:0] preset_dly = 8'd140;
    logic [4:0] preset_trim = 5'd11;
    logic [3:0] preset_lag = 4'd9;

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

    nemil_ctrl #(.START_TRACKING(START_TRACKING)) dut (.*);

    always #HalfPeriod if (clock_on) ref_clk = !ref_clk;

    // toy detector, reversing every 40 cycles so that tracking is reached
    int edges = 0;
    always @(posedge ref_clk) begin
        edges++;
        early <= (edges / 40) % 2 == 0;
    end

    // unknown outputs, each counted once
    logic [9:0] unknown = '0;

    task automatic check_outputs();
        unknown[0] |= $isunknown(band);
        unknown[1] |= $isunknown(coarse);
        unknown[2] |= $isunknown(fine);
        unknown[3] |= $isunknown(dly);
        unknown[4] |= $isunknown(trim);
        unknown[5] |= $isunknown(inj_en);
        unknown[6] |= $isunknown(arm);
        unknown[7] |= $isunknown(dcc_clk);
        unknown[8] |= $isunknown(dcc_chop);
        unknown[9] |= $isunknown(tracking);
    endtask

    int cycles_tracking = 0;

    initial begin
        // Reset is asserted with no clock at all, so only the asynchronous path can clear the flops.
        #1000 rst_n = 1'b0;
        #10 check_outputs();
        $display("tracking_at_reset = %0d", tracking);

        clock_on = 1'b1;
        repeat (5) @(posedge ref_clk);
        #3000 rst_n = 1'b1;

        repeat (400) begin
            @(negedge ref_clk);
            check_outputs();
            cycles_tracking += tracking === 1'b1;
        end

        // second assertion in mid-cycle, clock running
        #2000 rst_n = 1'b0;
        #10 check_outputs();
        repeat (3) @(posedge ref_clk);
        #10 check_outputs();
        #3000 rst_n = 1'b1;
        repeat (100) begin
            @(negedge ref_clk);
            check_outputs();
        end

        if (cycles_tracking == 0)
            $display("note: tracking was never reached");
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
