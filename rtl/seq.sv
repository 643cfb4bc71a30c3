`timescale 1ps/1ps

// Start-up sequencer, smallest form. After reset, injection runs on every edge
// for PULL_CYCLES reference cycles while it pulls the ring's phase in. Then arm
// is asserted for two cycles, so the divider restarts on the next pulse, and
// after two more cycles the loops start (run).
module seq #(
    parameter int PULL_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    output logic arm,
    output logic run
);

    localparam int ArmCycles    = 2;
    localparam int SettleCycles = 2;
    localparam int Width        = $clog2(PULL_CYCLES + ArmCycles + SettleCycles + 2);
    localparam logic [Width-1:0] ArmStart = Width'(PULL_CYCLES);
    localparam logic [Width-1:0] ArmEnd   = Width'(PULL_CYCLES + ArmCycles);
    localparam logic [Width-1:0] RunAt    = Width'(PULL_CYCLES + ArmCycles + SettleCycles);

    logic [Width-1:0] step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            arm  <= 1'b0;
            run  <= 1'b0;
        end else begin
            if (!run)
                step <= step + 1'b1;
            arm <= !run && step >= ArmStart && step < ArmEnd;
            if (step == RunAt)
                run <= 1'b1;
        end
    end

endmodule
