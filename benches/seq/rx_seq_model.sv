// Wake sequencer reference model

`timescale 1ps/1ps

module rx_seq_model (
    input  logic clk,
    input  logic en,
    input  logic gain1,
    input  logic gain0,
    output logic fast,
    output logic ready,
    output logic sel0,
    output logic sel1,
    output logic sel2,
    output logic sel3
);

    int edges;
    int first_stage;
    int second_stage;
    int applied;

    // Pass the pins through two stages, and restart the count on each edge that applies a new code
    always @(posedge clk or negedge en) begin
        if (en !== 1'b1) begin
            edges <= 0;
            first_stage <= 0;
            second_stage <= 0;
            applied <= 0;
        end else begin
            first_stage <= 2 * gain1 + gain0;
            second_stage <= first_stage;
            if (second_stage != applied) begin
                applied <= second_stage;
                edges <= 0;
            end else if (edges < 38)
                edges <= edges + 1;
        end
    end

    assign fast  = edges < 12;
    assign ready = edges >= 38;
    assign sel0  = applied == 0;
    assign sel1  = applied == 1;
    assign sel2  = applied == 2;
    assign sel3  = applied == 3;

endmodule
