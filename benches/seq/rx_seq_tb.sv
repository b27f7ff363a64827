// Wake sequencer testbench

`timescale 1ps/1ps

module rx_seq_tb;

    localparam int Period = 5000;
    localparam int CheckAt = Period - 200;
    localparam int MaxCycles = 400000;
    localparam int MaxReports = 20;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic [1:0] gain = 2'd0;
    logic fast, ready, sel0, sel1, sel2, sel3;
    logic model_fast, model_ready, model_sel0, model_sel1, model_sel2, model_sel3;

    int seed = 20261220;
    int cycles = 0;
    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;
    bit reset_seen = 0;
    logic last_ready = 1'b0;
    logic [5:0] last_count;
    logic [3:0] last_sel = 4'b0001;
    int decoded[8] = '{10, 11, 12, 13, 36, 37, 38, 39};

    rx_seq dut (.clk(clk), .en(en), .gain1(gain[1]), .gain0(gain[0]), .fast(fast), .ready(ready),
                .sel0(sel0), .sel1(sel1), .sel2(sel2), .sel3(sel3));
    rx_seq_model model (.clk(clk), .en(en), .gain1(gain[1]), .gain0(gain[0]), .fast(model_fast),
                        .ready(model_ready), .sel0(model_sel0), .sel1(model_sel1), .sel2(model_sel2),
                        .sel3(model_sel3));

    always #(Period / 2) clk = ~clk;

    // Refuse stimulus that moves en or the gain pins in the same step as a rising edge, whose order is a race
    time last_edge = -1;
    time last_input = -1;
    always @(posedge clk) begin
        last_edge = $time;
        if (last_input == $time)
            $fatal(1, "rx_seq_tb: en or gain moved at the rising edge at %0t ps", $time);
    end
    always @(en or gain) begin
        last_input = $time;
        if (last_edge == $time)
            $fatal(1, "rx_seq_tb: en or gain moved at the rising edge at %0t ps", $time);
    end

    // Stop a run that does not end, by cycle count
    always @(posedge clk) begin
        cycles++;
        if (cycles > MaxCycles)
            $fatal(1, "rx_seq_tb: no end after %0d cycles", MaxCycles);
    end

    // Count the moves of each output between two checks, and note any move of en
    logic [5:0] outputs, last_outputs;
    int moves[6];
    bit en_moved = 0;
    assign outputs = {fast, ready, sel3, sel2, sel1, sel0};
    always @(outputs) begin
        for (int i = 0; i < 6; i++)
            if (outputs[i] !== last_outputs[i])
                moves[i]++;
        last_outputs = outputs;
    end
    always @(en)
        en_moved = 1;

    task automatic report(string what);
        if (failures + reset_unknowns <= MaxReports)
            $display("rx_seq_tb: %0t ps: %s (en %b gain %0d, fast %b ready %b sel %b%b%b%b, model fast %b ready %b sel %b%b%b%b)",
                     $time, what, en, gain, fast, ready, sel3, sel2, sel1, sel0,
                     model_fast, model_ready, model_sel3, model_sel2, model_sel1, model_sel0);
    endtask

    // Compare the outputs with the model
    task automatic check(string where);
        if (!reset_seen)
            return;
        checks++;
        // Reduce the outputs with XOR, because $isunknown in Icarus 13 returns 1 for known bits in a concatenation
        if ((^{fast, ready, sel0, sel1, sel2, sel3}) === 1'bx) begin
            reset_unknowns++;
            report({"unknown output ", where});
        end
        if (fast !== model_fast || ready !== model_ready || sel0 !== model_sel0 || sel1 !== model_sel1
                || sel2 !== model_sel2 || sel3 !== model_sel3) begin
            failures++;
            report({"mismatch ", where});
        end
    endtask

    // Check every cycle, just ahead of the rising edge
    always @(posedge clk) begin
        #(CheckAt);
        check("before edge");

        if (reset_seen) begin
            // The count must hold once ready is set
            if (ready === 1'b1 && last_ready === 1'b1 && dut.count !== last_count) begin
                failures++;
                report("count moved after ready");
            end

            // A select line may move only while fast is high
            if ({sel3, sel2, sel1, sel0} !== last_sel && fast !== 1'b1) begin
                failures++;
                report("select moved with fast low");
            end

            // An output may move once a cycle unless en moved
            foreach (moves[i])
                if (moves[i] > 1 && !en_moved) begin
                    failures++;
                    report("output moved twice in one cycle");
                end
        end
        last_ready = ready;
        last_count = dut.count;
        last_sel = {sel3, sel2, sel1, sel0};
        foreach (moves[i])
            moves[i] = 0;
        en_moved = 0;
    end

    function automatic int draw(int span);
        return $unsigned($random(seed)) % span;
    endfunction

    // Draw a code other than the one given
    function automatic logic [1:0] other(logic [1:0] code);
        return code + 2'(1 + draw(3));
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

    // Set the pins after a given number of rising edges and one more, between edges
    task automatic change_after(int edges, logic [1:0] code);
        repeat (edges) @(posedge clk);
        after_edge(phase());
        gain = code;
    endtask

    // Raise en at a code and wait until the sequence has settled
    task automatic settle_at(logic [1:0] code);
        change_after(0, code);
        after_edge(phase());
        en = 1'b1;
        repeat (45) @(posedge clk);
    endtask

    // Drop en after a given number of rising edges and one more, and leave it low for an edge
    task automatic drop_after(int edges);
        repeat (edges) @(posedge clk);
        after_edge(phase());
        drop_en("after en falls");
        @(posedge clk);
    endtask

    // Pulse the pins to another code for less than a cycle
    task automatic pin_pulse();
        logic [1:0] code = gain;
        int hold = 1 + draw(Period - 2);
        if ((($time - last_edge) + hold) % Period == 0)
            hold++;
        gain = other(code);
        #(hold);
        gain = code;
    endtask

    // Note the rising edges, counted from now, on which each output moves, and compare them with the expected list
    task automatic expect_moves(string what, string expected);
        string fast_moves = "", ready_moves = "", sel_moves = "", seen;
        logic fast_was = fast, ready_was = ready;
        logic [3:0] sel_was = {sel3, sel2, sel1, sel0};
        for (int number = 1; number <= 50; number++) begin
            @(posedge clk);
            #(CheckAt - 100);
            if (fast !== fast_was)
                fast_moves = {fast_moves, $sformatf(" %0d", number)};
            if (ready !== ready_was)
                ready_moves = {ready_moves, $sformatf(" %0d", number)};
            if ({sel3, sel2, sel1, sel0} !== sel_was)
                sel_moves = {sel_moves, $sformatf(" %0d", number)};
            fast_was = fast;
            ready_was = ready;
            sel_was = {sel3, sel2, sel1, sel0};
        end
        seen = {"fast", fast_moves, ", ready", ready_moves, ", sel", sel_moves};
        $display("rx_seq_tb: %s: %s", what, seen);
        if (seen != expected) begin
            failures++;
            report({what, ", expected ", expected});
        end
    endtask

    initial begin
        logic [1:0] first, second, third;

        // Reset from unknown state
        $display("rx_seq_tb: reset from unknown state");
        repeat (3) @(posedge clk);
        #(phase());
        reset_seen = 1;
        drop_en("after first reset");
        repeat (4) @(posedge clk);

        // Count the edges to each move at enable and at a re-arm
        $display("rx_seq_tb: edge counts at enable and re-arm");
        after_edge(phase());
        en = 1'b1;
        expect_moves("enable at code 0", "fast 12, ready 38, sel");
        gain = 2'd3;
        expect_moves("change once settled", "fast 3 15, ready 3 41, sel 3");
        gain = 2'd0;
        fork
            expect_moves("change back, then again after edge 5", "fast 3 20, ready 3 46, sel 3 8");
            change_after(4, 2'd2);
        join
        drop_en("after en falls");
        change_after(0, 2'd3);
        after_edge(phase());
        en = 1'b1;
        expect_moves("enable at code 3", "fast 15, ready 41, sel 3");
        drop_en("after en falls");
        change_after(0, 2'd0);

        // Hold en over every count from none to past ready, at each code
        $display("rx_seq_tb: en high over 0 to 45 edges at each code");
        for (int code = 0; code < 4; code++) begin
            change_after(0, 2'(code));
            for (int edges = 0; edges <= 45; edges++)
                repeat (code == 0 ? 5 : 2) pulse(edges, edges % 3);
        end
        change_after(0, 2'd0);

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

        // Change the code once settled and change it back, for every pair of codes
        $display("rx_seq_tb: code changes once settled and back");
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (to != from) begin
                    settle_at(2'(from));
                    change_after(0, 2'(to));
                    change_after(45, 2'(from));
                    drop_after(45);
                end

        // Change the code again at every count of a re-arm, to a third code or back
        $display("rx_seq_tb: code changes during a re-arm");
        for (int edges = 0; edges <= 42; edges++)
            repeat (4) begin
                first = 2'(draw(4));
                second = other(first);
                third = draw(2) ? first : other(second);
                settle_at(first);
                change_after(0, second);
                change_after(edges, third);
                drop_after(45);
            end

        // Drop en at every count of a re-arm
        $display("rx_seq_tb: en dropped during a re-arm");
        for (int edges = 0; edges <= 42; edges++)
            repeat (3) begin
                first = 2'(draw(4));
                settle_at(first);
                change_after(0, other(first));
                drop_after(edges);
            end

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

        // Move en and the pins at random, with pin pulses shorter than a cycle
        $display("rx_seq_tb: random en and code sequences");
        for (int k = 0; k < 1000; k++) begin
            change_after(0, 2'(draw(4)));
            after_edge(phase());
            en = 1'b1;
            repeat (draw(4)) begin
                case (draw(4))
                    0: change_after(draw(4), other(gain));
                    1: change_after(10 + draw(6), other(gain));
                    2: change_after(36 + draw(8), other(gain));
                    default: change_after(draw(60), other(gain));
                endcase
                if (draw(5) == 0)
                    pin_pulse();
            end
            drop_after(draw(50));
        end

        // End with en high past ready, after a last change of code
        settle_at(2'd2);
        change_after(0, 2'd1);
        repeat (50) @(posedge clk);
        @(posedge clk);
        #(CheckAt + 100);

        $display("rx_seq_tb: result checks=%0d failures=%0d reset_unknowns=%0d cycles=%0d",
                 checks, failures, reset_unknowns, cycles);
        $finish;
    end

endmodule
