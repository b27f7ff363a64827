// Wake sequencer testbench

`timescale 1ps/1ps

module rx_seq_tb;

    localparam int Period = 5000;
    localparam int CheckAt = Period - 200;
    localparam int MaxCycles = 100000;
    localparam int MaxReports = 20;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic fast, ready;
    logic model_fast, model_ready;

    int seed = 20261220;
    int cycles = 0;
    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;
    bit reset_seen = 0;
    logic last_ready = 1'b0;
    logic [5:0] last_count;
    int decoded[8] = '{10, 11, 12, 13, 36, 37, 38, 39};

    rx_seq dut (.clk(clk), .en(en), .fast(fast), .ready(ready));
    rx_seq_model model (.clk(clk), .en(en), .fast(model_fast), .ready(model_ready));

    always #(Period / 2) clk = ~clk;

    // Refuse stimulus that moves en in the same step as a rising edge, whose order is a race
    time last_edge = -1;
    time last_en = -1;
    always @(posedge clk) begin
        last_edge = $time;
        if (last_en == $time)
            $fatal(1, "rx_seq_tb: en moved at the rising edge at %0t ps", $time);
    end
    always @(en) begin
        last_en = $time;
        if (last_edge == $time)
            $fatal(1, "rx_seq_tb: en moved at the rising edge at %0t ps", $time);
    end

    // Stop a run that does not end, by cycle count
    always @(posedge clk) begin
        cycles++;
        if (cycles > MaxCycles)
            $fatal(1, "rx_seq_tb: no end after %0d cycles", MaxCycles);
    end

    task automatic report(string what);
        if (failures + reset_unknowns <= MaxReports)
            $display("rx_seq_tb: %0t ps: %s (en %b, fast %b ready %b, model fast %b ready %b)",
                     $time, what, en, fast, ready, model_fast, model_ready);
    endtask

    // Compare the outputs with the model
    task automatic check(string where);
        if (!reset_seen)
            return;
        checks++;
        // Reduce the outputs with XOR, because $isunknown in Icarus 13 returns 1 for known bits in a concatenation
        if ((^{fast, ready}) === 1'bx) begin
            reset_unknowns++;
            report({"unknown output ", where});
        end
        if (fast !== model_fast || ready !== model_ready) begin
            failures++;
            report({"mismatch ", where});
        end
    endtask

    // Check every cycle, just ahead of the rising edge
    always @(posedge clk) begin
        #(CheckAt);
        check("before edge");

        // The count must hold once ready is set
        if (reset_seen && ready === 1'b1 && last_ready === 1'b1 && dut.count !== last_count) begin
            failures++;
            report("count moved after ready");
        end
        last_ready = ready;
        last_count = dut.count;
    end

    function automatic int draw(int span);
        return $unsigned($random(seed)) % span;
    endfunction

    // Draw a time after a rising edge, between two bounds and clear of the check
    function automatic int phase_between(int low, int high);
        int value;
        do
            value = low + draw(high - low + 1);
        while (value > CheckAt - 100 && value < CheckAt + 100);
        return value;
    endfunction

    // Draw any time between two rising edges, within 20 ps of one of them one time in ten
    function automatic int phase();
        case (draw(10))
            0: return phase_between(1, 20);
            1: return phase_between(Period - 20, Period - 1);
            default: return phase_between(1, Period - 1);
        endcase
    endfunction

    // Wait for the next rising edge and then a given time
    task automatic after_edge(int offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic drop_en(string where);
        en = 1'b0;
        #1;
        check(where);
    endtask

    // Raise en, hold it high over a number of rising edges, then drop it
    task automatic pulse(int edges, int low_cycles);
        int rise_at = phase();
        int fall_at = phase();
        if (edges == 0) begin
            rise_at = phase_between(1, Period - 2);
            fall_at = phase_between(rise_at + 1, Period - 1);
        end
        after_edge(rise_at);
        en = 1'b1;
        if (edges == 0)
            #(fall_at - rise_at);
        else begin
            repeat (edges) @(posedge clk);
            #(fall_at);
        end
        drop_en("after en falls");
        repeat (low_cycles) @(posedge clk);
    endtask

    // Drop en briefly while it is high, within a cycle or across one edge
    task automatic glitch(int edges_before, int edges_after);
        int fall_at = phase();
        int rise_at = phase();
        after_edge(phase());
        en = 1'b1;
        repeat (edges_before) @(posedge clk);
        #(fall_at);
        drop_en("during drop");
        if (rise_at > fall_at + 1 && draw(2) == 0)
            #(rise_at - fall_at - 1);
        else
            after_edge(rise_at);
        en = 1'b1;
        repeat (edges_after) @(posedge clk);
        #(phase());
        drop_en("after en falls");
        @(posedge clk);
    endtask

    initial begin
        // Reset from unknown state
        $display("rx_seq_tb: reset from unknown state");
        repeat (3) @(posedge clk);
        #(phase());
        reset_seen = 1;
        drop_en("after first reset");
        repeat (4) @(posedge clk);

        // Hold en over every count from none to past ready
        $display("rx_seq_tb: en high over 0 to 42 edges");
        for (int edges = 0; edges <= 42; edges++)
            repeat (5) pulse(edges, edges % 3);

        // Drop en at and around the two decoded counts
        $display("rx_seq_tb: en dropped around edges 12 and 38");
        foreach (decoded[i])
            repeat (20) pulse(decoded[i], draw(2));

        // Keep en high long after ready, so the count must stay stopped
        $display("rx_seq_tb: long runs past ready");
        pulse(100, 2);
        pulse(1000, 2);
        pulse(5000, 2);

        // Drop en for less than a cycle or across one edge
        $display("rx_seq_tb: short drops of en");
        for (int k = 0; k < 300; k++)
            glitch(draw(45), draw(45));

        // Toggle en at random times with short and long spans
        $display("rx_seq_tb: random en sequences");
        for (int k = 0; k < 1000; k++) begin
            int edges;
            case (draw(4))
                0: edges = draw(4);
                1: edges = 10 + draw(4);
                2: edges = 36 + draw(4);
                default: edges = draw(80);
            endcase
            pulse(edges, draw(3));
        end

        // End with en high past ready
        after_edge(phase());
        en = 1'b1;
        repeat (50) @(posedge clk);
        @(posedge clk);
        #(CheckAt + 100);

        $display("rx_seq_tb: result checks=%0d failures=%0d reset_unknowns=%0d cycles=%0d",
                 checks, failures, reset_unknowns, cycles);
        $finish;
    end

endmodule
