// Wake sequencer reference model

`timescale 1ps/1ps

module rx_seq_model (
    input  logic clk,
    input  logic en,
    output logic fast,
    output logic ready
);

    int edges;

    // Count rising edges while enabled, up to the last one that matters
    always @(posedge clk or negedge en) begin
        if (en !== 1'b1)
            edges <= 0;
        else if (edges < 38)
            edges <= edges + 1;
    end

    assign fast  = edges < 12;
    assign ready = edges >= 38;

endmodule
