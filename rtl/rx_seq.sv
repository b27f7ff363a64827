// Receiver wake sequencer

module rx_seq (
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

    localparam logic [5:0] FastCycles  = 6'd12;
    localparam logic [5:0] ReadyCycles = 6'd38;

    logic [1:0] gain_meta, gain_sync;
    logic [1:0] code;
    logic [5:0] count;
    logic       rearm;

    // Synchronise the gain pins to clk
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            gain_meta <= '0;
            gain_sync <= '0;
        end else begin
            gain_meta <= {gain1, gain0};
            gain_sync <= gain_meta;
        end
    end

    // Re-arm on any edge where the synchronised code differs from the applied one, also during
    // a re-arm and on a return to an earlier code, because the Gm-C coupling capacitors would
    // otherwise hold the step between the two taps' DC levels. Pins at a non-zero code at enable
    // reach gain_sync on the second edge and re-arm on the third, so release moves from edge 12
    // to 15 and ready from 38 to 41.
    assign rearm = gain_sync != code;

    // Apply the code, with the select lines in flops of their own so that they cannot glitch
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            code <= 2'd0;
            {sel3, sel2, sel1, sel0} <= 4'b0001;
        end else if (rearm) begin
            code <= gain_sync;
            {sel3, sel2, sel1, sel0} <= 4'b0001 << gain_sync;
        end
    end

    // Count edges since enable or re-arm, stop once ready
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= '0;
        else if (rearm)
            count <= '0;
        else if (!ready)
            count <= count + 6'd1;
    end

    // Release the clamps on the 12th edge
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            fast <= 1'b1;
        else if (rearm)
            fast <= 1'b1;
        else if (count == FastCycles - 6'd1)
            fast <= 1'b0;
    end

    // Flag the settled output on the 38th edge
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            ready <= 1'b0;
        else if (rearm)
            ready <= 1'b0;
        else if (count == ReadyCycles - 6'd1)
            ready <= 1'b1;
    end

endmodule
