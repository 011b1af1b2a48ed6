// =============================================================================
// dtc_model.v : behavioural DTC of the settling run, fitted at the corner
// =============================================================================
`timescale 1ps/1fs

// The reference edges and the port-to-PFD delay of every code come from
// files that the bench writes in femtoseconds. Each edge takes the code held
// when it arrives, as the stages of the DTC do.
module dtc_model (code, out);
    input  wire [7:0] code;
    output reg        out;

    parameter EDGES    = 1;
    parameter LATE_FS  = 26000;             // cosim output delay and half the bridge's ramp
    parameter WIDTH_FS = 10000000;          // reference high time

    reg [63:0] edges  [0:EDGES - 1];
    reg [63:0] delays [0:255];
    integer k;

    initial begin
        out = 1'b0;
        $readmemh("dtc_edges.mem", edges);
        $readmemh("dtc_delays.mem", delays);
        if (^edges[EDGES - 1] === 1'bx || ^delays[255] === 1'bx)
            $fatal(1, "dtc_model: dtc_edges.mem or dtc_delays.mem is missing or short");
        for (k = 0; k < EDGES; k = k + 1) begin
            #(edges[k] / 1000.0 - $realtime);
            if (^code === 1'bx)
                $fatal(1, "dtc_model: no code at reference edge %0d", k);
            out <= #((delays[code] - LATE_FS) / 1000.0) 1'b1;
            out <= #((delays[code] - LATE_FS + WIDTH_FS) / 1000.0) 1'b0;
        end
    end
endmodule
