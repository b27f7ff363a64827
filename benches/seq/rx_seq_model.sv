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
        else if (edges < 36)
            edges <= edges + 1;
    end

    assign fast  = edges < 10;
    assign ready = edges >= 36;

endmodule
