`timescale 1ps/1fs

// Known answers of the behavioural ring and divider of the loop bench's
// settling run, with the fit of tests/cases/ring_fit_case.svh: the period at
// a fine code, the advance of a pulse, and the divided edge after a restart.
module tb_ring_div8;
    logic [6:0] fine = 7'd70;
    logic inj = 1'b0, arm = 1'b0;
    wire p0, div;
    real falls [$];
    real div_rise;

    ring_div8 dut (.fine(fine), .inj(inj), .arm(arm), .p0(p0), .div(div));

    always @(negedge p0) falls.push_back($realtime);
    always @(posedge div) div_rise = $realtime;

    task automatic pulse(input int n, input bit armed);
        // the bridge sees the rise 7 ps late; the model takes the reference grid
        #(n * 12800.0 + 500.0 - 50.0 + 7.0 - $realtime);
        arm = armed;
        inj = 1'b1;
        #100.0 inj = 1'b0;
        arm = 1'b0;
    endtask

    initial begin : run
        int k, count;
        real centre;
        pulse(1, 1'b0);
        centre = 12800.0 + 500.0;
        // period at fine 70 before the pulse
        $display("period_ps = %.3f", falls[3] - falls[2]);
        // first fall after the pulse: tau -100 places the last fall 100 ps
        // before the centre, and the pulse advances the next one by 30 ps
        count = falls.size();
        #3000.0;
        $display("next_fall_after_centre_ps = %.3f", falls[count] - centre);
        // restart: the tap edge of the fall before the pulse is E0, div rises
        // eight falls later, P0_TO_DIV_PS less DRIVER_RISE_PS after it. The fall
        // before the pulse is j, and falls[count] is j + 1.
        pulse(2, 1'b1);
        count = falls.size();
        #(12 * 1600.0);
        $display("restart_div_after_fall_ps = %.3f", div_rise - falls[count + 7]);
        $finish;
    end
endmodule
