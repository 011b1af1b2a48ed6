// =============================================================================
// divider_model.v : behavioural multi-modulus divider for the settling run
// =============================================================================
`timescale 1ps/1fs

module divider_model (vco, ratio, out);
    input  wire       vco;
    input  wire [4:0] ratio;
    output reg        out;

    parameter DELAY_PS = 200;
    parameter START    = 13;

    reg [4:0] count;
    reg [4:0] length;

    // Starts at the opening of a cycle of START periods with out low, so the
    // PFD sees no edge at time 0.
    initial begin
        out    = 1'b0;
        count  = 5'd0;
        length = START;
    end

    // The ratio is taken on the vco edge that raises out, as the mmd latches it
    // on the rising edge of out that starts a cycle.
    always @(posedge vco) begin
        if (count == length - 5'd1) begin
            count  <= 5'd0;
            length <= ratio;
            out    <= #(DELAY_PS) 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == (length >> 1) - 5'd1)
                out <= #(DELAY_PS) 1'b0;
        end
    end
endmodule
