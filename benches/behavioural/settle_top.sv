`timescale 1ps/1fs

// Logic of the loop bench's settling run: the controller and the behavioural
// ring and divider in one Icarus simulation, because d_cosim runs one Icarus
// simulation a process. The ports are those of nemil_ctrl, with the injection
// pulse added to the inputs and the ring's p0 and div to the outputs. The
// ring takes fine and arm straight from the controller.
module settle_top (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_coarse,
    input  logic [6:0] preset_fine,
    input  logic [7:0] preset_dly,
    input  logic [4:0] preset_trim,
    input  logic [3:0] preset_lag,
    input  logic       inj,
    output logic [2:0] band,
    output logic [5:0] coarse,
    output logic [6:0] fine,
    output logic [7:0] dly,
    output logic [4:0] trim,
    output logic       inj_en,
    output logic       arm,
    output logic       dcc_clk,
    output logic       dcc_chop,
    output logic       tracking,
    output logic       p0,
    output logic       div
);

    nemil_ctrl u_ctrl (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .early         (early),
        .preset_band   (preset_band),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_dly    (preset_dly),
        .preset_trim   (preset_trim),
        .preset_lag    (preset_lag),
        .band          (band),
        .coarse        (coarse),
        .fine          (fine),
        .dly           (dly),
        .trim          (trim),
        .inj_en        (inj_en),
        .arm           (arm),
        .dcc_clk       (dcc_clk),
        .dcc_chop      (dcc_chop),
        .tracking      (tracking)
    );

    ring_div8 u_ring (
        .fine (fine),
        .inj  (inj),
        .arm  (arm),
        .p0   (p0),
        .div  (div)
    );

endmodule
