// =============================================================================
// settle_logic.v : behavioural divider and DTC, RTL modulator
// =============================================================================
`timescale 1ps/1fs

// ngspice loads one Icarus simulation a run, so the divider and DTC models
// and the modulator share this top. iverilog -P sets parameters of the root
// module only, so the models take theirs from here.
module settle_logic (vco, rst_n, fb, ratio, dtc_code, ref_dly);
    parameter DIVIDER_DELAY_PS = 200;
    parameter DIVIDER_START    = 13;
    parameter DTC_EDGES        = 1;

    input  wire       vco;
    input  wire       rst_n;
    output wire       fb;
    output wire [4:0] ratio;
    output wire [7:0] dtc_code;
    output wire       ref_dly;

    divider_model #(.DELAY_PS(DIVIDER_DELAY_PS), .START(DIVIDER_START))
        divider (.vco(vco), .ratio(ratio), .out(fb));

    modulator_cosim modulator (.clk_div(fb), .rst_n(rst_n), .ratio(ratio), .dtc_code(dtc_code));

    dtc_model #(.EDGES(DTC_EDGES)) dtc (.code(dtc_code), .out(ref_dly));
endmodule
