// Receiver wake sequencer

module rx_seq (
    input  logic clk,
    input  logic en,
    output logic fast,
    output logic ready
);

    localparam logic [5:0] FastCycles  = 6'd12;
    localparam logic [5:0] ReadyCycles = 6'd38;

    logic [5:0] count;

    // Count clock edges since enable, stop once ready
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= '0;
        else if (!ready)
            count <= count + 6'd1;
    end

    // Release the input clamps once, on the 12th edge
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            fast <= 1'b1;
        else if (count == FastCycles - 6'd1)
            fast <= 1'b0;
    end

    // Flag the settled output once, on the 38th edge
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            ready <= 1'b0;
        else if (count == ReadyCycles - 6'd1)
            ready <= 1'b1;
    end

endmodule
