`timescale 1ns / 1ps

module seqtb;

    localparam realtime PERIOD = 20.0;
    // inputs change 0.5 ns after a rising edge, so a wake request sees the worst clock phase
    localparam realtime INPUT_DELAY = 0.5;
    localparam realtime WAKE_LIMIT = 80.0;

    logic CLK = 1'b0;
    logic RST_N;
    logic SLEEP_REQ, REQ, RETAIN, WE;
    logic [3:0] A;
    logic [15:0] D;
    wire [15:0] Q;
    wire SLEEP, ISO, RET, READY, CS;

    integer failures = 0;
    integer unknowns = 0;
    integer checks = 0;

    wake_sequencer sequencer (
        .CLK(CLK), .RST_N(RST_N), .SLEEP_REQ(SLEEP_REQ), .REQ(REQ), .RETAIN(RETAIN),
        .SLEEP(SLEEP), .ISO(ISO), .RET(RET), .READY(READY), .CS(CS)
    );

    sram16x16_model memory (
        .CLK(CLK), .CS(CS), .WE(WE), .A(A), .D(D), .Q(Q), .SLEEP(SLEEP), .ISO(ISO), .RET(RET)
    );

    always #(PERIOD / 2) CLK = !CLK;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1)
            fail(message);
    endtask

    task automatic next_edge();
        @(posedge CLK);
        #(INPUT_DELAY);
    endtask

    // unknown outputs after reset
    logic reset_seen = 1'b0;
    realtime last_edge = 0;

    task automatic count_unknowns(input string where);
        logic [4:0] outputs;
        outputs = {SLEEP, ISO, RET, READY, CS};
        if (^outputs === 1'bx) begin
            foreach (outputs[i])
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknowns++;
            $display("UNKNOWN at %0.1f ns (%s): SLEEP %b ISO %b RET %b READY %b CS %b",
                     $realtime, where, SLEEP, ISO, RET, READY, CS);
        end
    endtask

    always @(negedge RST_N) begin
        reset_seen = 1'b1;
        #0.5;
        count_unknowns("reset asserted");
        check({SLEEP, ISO, RET, READY, CS} === 5'b01000, "reset state is not SLEEP 0, ISO 1, RET 0, READY 0, CS 0");
    end

    always @(negedge CLK)
        if (reset_seen)
            count_unknowns("mid-period");

    // contract at every rising edge
    // on_edges counts the full periods that VDDP has had since reset or since SLEEP fell. The
    // first edge after either starts the count.
    integer on_edges = 0;
    logic reset_since_edge = 1'b1;
    logic sleep_before, iso_before, ret_before, ready_before, retain_before;

    always @(RST_N)
        if (RST_N !== 1'b1)
            reset_since_edge = 1'b1;

    always @(posedge CLK) begin
        last_edge = $realtime;
        sleep_before = SLEEP;
        iso_before = ISO;
        ret_before = RET;
        ready_before = READY;
        retain_before = RETAIN;

        if (reset_since_edge || sleep_before !== 1'b0)
            on_edges = 0;
        else
            on_edges++;
        reset_since_edge = (RST_N !== 1'b1);

        if (reset_seen && RST_N === 1'b1) begin
            check(CS === (REQ & READY), "CS is not REQ and READY");
            check(!(CS === 1'b1 && ISO !== 1'b0), "CS high while ISO is high");
            check(!(READY === 1'b1 && ISO !== 1'b0), "READY high while ISO is high");
            check(!(SLEEP !== 1'b0 && ISO !== 1'b1), "SLEEP high while ISO is low");
            check(!(RET !== 1'b0 && ISO !== 1'b1), "RET high while ISO is low at an edge");

            #1;
            count_unknowns("after an edge");
            if (ISO === 1'b1 && iso_before === 1'b0)
                check(ready_before === 1'b0, "ISO rose at an edge where READY was high");
            if (SLEEP === 1'b1 && sleep_before === 1'b0)
                check(iso_before === 1'b1, "SLEEP rose before ISO was high");
            if (ISO === 1'b0 && iso_before === 1'b1)
                check(on_edges >= 1, "ISO fell before VDDP had a full period");
            if (READY === 1'b1 && ready_before === 1'b0)
                check(on_edges >= 1, "READY rose before VDDP had a full period");

            // RET rises an edge after SLEEP and falls at the edge where SLEEP falls
            check(RET === (retain_before && sleep_before && SLEEP),
                  $sformatf("RET %b after an edge with RETAIN %b and SLEEP %b then %b", RET, retain_before,
                            sleep_before, SLEEP));

            // the model's array rail follows the mode
            if (SLEEP === 1'b1 && RET === 1'b1)
                check(memory.vssa == memory.VSSA_RET_V && memory.i_vdd_ua == memory.I_RETENTION_UA,
                      "the model is not in retention with SLEEP and RET high");
            else if (SLEEP === 1'b1)
                check(memory.vssa == 0.0 && memory.i_vdd_ua == memory.I_LIGHT_SLEEP_UA,
                      "the model is not in light sleep with SLEEP high and RET low");
        end
    end

    // registered outputs move only at a rising edge or at reset
    always @(SLEEP or ISO or RET or READY)
        if (reset_seen && RST_N === 1'b1 && $realtime > last_edge + 0.5)
            fail("SLEEP, ISO, RET or READY moved between clock edges");

    // footers on whenever the clamps are off
    always @(RET or ISO)
        if (reset_seen)
            check(!(RET === 1'b1 && ISO !== 1'b1), "RET high while ISO is low");

    // scoreboard of the cycles taken
    // A read is checked at the next edge. The first read after a wake request is also timed
    // against the wake limit.
    logic [15:0] expected [0:15];
    logic [15:0] word_read;
    logic read_pending = 1'b0;
    logic [3:0] read_address;
    realtime read_edge, q_changed;
    realtime wake_request = -1;
    realtime first_read_worst = 0;
    integer wakes_measured = 0;

    always @(Q)
        q_changed = $realtime;

    always @(posedge CLK) begin
        if (read_pending) begin
            check(Q === expected[read_address],
                  $sformatf("read of word %0d gave %h, expected %h", read_address, Q, expected[read_address]));
            if (wake_request >= 0) begin
                check(q_changed > read_edge, "Q did not change in the first read after wake");
                check(q_changed - wake_request <= WAKE_LIMIT,
                      $sformatf("first read correct %0.2f ns after the wake request", q_changed - wake_request));
                if (q_changed - wake_request > first_read_worst)
                    first_read_worst = q_changed - wake_request;
                wakes_measured++;
                $display("wake at %0.1f ns: first read correct after %0.2f ns", wake_request,
                         q_changed - wake_request);
                wake_request = -1;
            end
        end
        read_pending = 1'b0;
        if (CS === 1'b1 && ISO === 1'b0) begin
            if (WE === 1'b1) begin
                expected[A] = D;
            end else begin
                read_pending = 1'b1;
                read_address = A;
                read_edge = $realtime;
            end
        end
    end

    // one request, held until an edge at which CS was high
    task automatic request(input logic write, input logic [3:0] address, input logic [15:0] data,
                           input integer max_edges, output realtime served);
        integer edges;
        REQ = 1'b1;
        WE = write;
        A = address;
        D = write ? data : 'x;
        served = -1;
        edges = 0;
        while (served < 0 && edges < max_edges) begin
            @(posedge CLK);
            edges++;
            if (CS === 1'b1)
                served = $realtime;
        end
        #(INPUT_DELAY);
        REQ = 1'b0;
        WE = 'x;
        A = 'x;
        D = 'x;
        if (served < 0)
            fail($sformatf("request for word %0d not taken within %0d edges", address, max_edges));
    endtask

    function automatic logic [15:0] pattern(input integer word, input integer pass);
        return {word[3:0], ~word[3:0], word[3:0] ^ 4'h5, ~word[3:0] ^ 4'hA} ^ {16{pass[0]}};
    endfunction

    task automatic write_all(input integer pass);
        realtime served;
        for (int word = 0; word < 16; word++)
            request(1'b1, word, pattern(word, pass), 2, served);
    endtask

    task automatic read_all();
        realtime served;
        for (int word = 0; word < 16; word++)
            request(1'b0, word, 'x, 2, served);
    endtask

    task automatic expect_state(input logic sleep, input logic iso, input logic ret, input logic ready,
                                input string label);
        check({SLEEP, ISO, RET, READY} === {sleep, iso, ret, ready},
              $sformatf("%s: SLEEP %b ISO %b RET %b READY %b, expected %b %b %b %b", label, SLEEP, ISO, RET,
                        READY, sleep, iso, ret, ready));
    endtask

    // power-down from active, READY then ISO then SLEEP, then RET in retention
    task automatic power_down(input integer edges_asleep);
        SLEEP_REQ = 1'b1;
        next_edge();
        expect_state(0, 0, 0, 0, "drain");
        next_edge();
        expect_state(0, 1, 0, 0, "isolate");
        next_edge();
        expect_state(1, 1, 0, 0, "sleep");
        repeat (edges_asleep) begin
            next_edge();
            expect_state(1, 1, RETAIN, 0, RETAIN ? "retention" : "light sleep");
        end
    endtask

    // wake, SLEEP and RET then ISO and READY
    task automatic wake_up();
        SLEEP_REQ = 1'b0;
        wake_request = $realtime;
        next_edge();
        expect_state(0, 1, 0, 0, "wake");
        next_edge();
        expect_state(0, 0, 0, 1, "ready");
    endtask

    // sleep requests withdrawn in drain, in isolation and in the first period asleep, with cycles
    // around them
    task automatic withdrawn_entry();
        realtime served;
        fork
            begin
                SLEEP_REQ = 1'b1;
                next_edge();
                expect_state(0, 0, 0, 0, "drain");
                SLEEP_REQ = 1'b0;
                next_edge();
                expect_state(0, 0, 0, 1, "back from drain");
                SLEEP_REQ = 1'b1;
                next_edge();
                expect_state(0, 0, 0, 0, "drain");
                next_edge();
                expect_state(0, 1, 0, 0, "isolate");
                SLEEP_REQ = 1'b0;
                next_edge();
                expect_state(0, 0, 0, 1, "back from isolation");
                SLEEP_REQ = 1'b1;
                next_edge();
                expect_state(0, 0, 0, 0, "drain");
                next_edge();
                expect_state(0, 1, 0, 0, "isolate");
                next_edge();
                expect_state(1, 1, 0, 0, "sleep");
                SLEEP_REQ = 1'b0;
                next_edge();
                expect_state(0, 1, 0, 0, "back from the first period asleep");
                next_edge();
                expect_state(0, 0, 0, 1, "ready after the first period asleep");
            end
            begin
                request(1'b1, 4'd12, 16'h0F0F ^ {16{RETAIN}}, 4, served);
                request(1'b0, 4'd12, 'x, 4, served);
                request(1'b0, 4'd1, 'x, 4, served);
                request(1'b1, 4'd6, 16'h3C3C ^ {16{RETAIN}}, 12, served);
                request(1'b0, 4'd6, 'x, 4, served);
            end
        join
    endtask

    realtime served;

    initial begin
        RST_N = 1'bx;
        SLEEP_REQ = 1'bx;
        REQ = 1'bx;
        RETAIN = 1'bx;
        WE = 1'bx;
        A = 'x;
        D = 'x;

        // power-on reset, inputs still unknown
        #1 RST_N = 1'b0;
        repeat (2) @(posedge CLK);
        #(INPUT_DELAY);
        SLEEP_REQ = 1'b0;
        REQ = 1'b0;
        RETAIN = 1'b0;
        #(PERIOD / 4);
        RST_N = 1'b1;

        // a request raised before READY rises waits for it
        fork
            begin
                next_edge();
                expect_state(0, 1, 0, 0, "first edge after reset");
                next_edge();
                expect_state(0, 0, 0, 1, "second edge after reset");
            end
            begin
                next_edge();
                request(1'b1, 4'd0, pattern(0, 0), 4, served);
                check(served == last_edge && served > 0, "power-on request not held to the first ready edge");
            end
        join

        write_all(0);
        read_all();

        // a write at the last ready edge, and a read held through sleep until READY is high
        fork
            begin
                power_down(8);
                wake_up();
            end
            begin
                request(1'b1, 4'd3, 16'h5AA5, 1, served);
                request(1'b0, 4'd3, 'x, 20, served);
            end
        join
        read_all();

        // a read raised in sleep, before READY rises
        fork
            begin
                power_down(6);
                wake_up();
            end
            begin
                repeat (4) next_edge();
                request(1'b0, 4'd9, 'x, 20, served);
            end
        join
        write_all(1);
        read_all();

        // light sleep: sleep requests withdrawn during entry
        withdrawn_entry();
        read_all();

        // retention, with the same sequences as light sleep
        RETAIN = 1'b1;
        fork
            begin
                power_down(8);
                wake_up();
            end
            begin
                request(1'b1, 4'd5, 16'hC33C, 1, served);
                request(1'b0, 4'd5, 'x, 20, served);
            end
        join
        read_all();
        fork
            begin
                power_down(6);
                wake_up();
            end
            begin
                repeat (4) next_edge();
                request(1'b0, 4'd10, 'x, 20, served);
            end
        join
        write_all(0);
        read_all();
        withdrawn_entry();
        read_all();

        // reset in retention and in light sleep, with a request held through each
        for (int mode = 1; mode >= 0; mode--) begin
            RETAIN = mode[0];
            power_down(3);
            fork
                begin
                    #(PERIOD / 2);
                    RST_N = 1'b0;
                    #1;
                    expect_state(0, 1, 0, 0, RETAIN ? "reset in retention" : "reset in light sleep");
                    SLEEP_REQ = 1'b0;
                    repeat (2) @(posedge CLK);
                    #(PERIOD / 2);
                    RST_N = 1'b1;
                    next_edge();
                    expect_state(0, 1, 0, 0, "first edge after reset");
                    next_edge();
                    expect_state(0, 0, 0, 1, "second edge after reset");
                end
                request(1'b0, 4'd7, 'x, 8, served);
            join
            read_all();
        end

        next_edge();
        check(wakes_measured == 4, "the first reads after the four wakes were not all measured");
        $display("checks = %0d", checks);
        $display("first_read_ns = %0.2f", first_read_worst);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #20000;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $fatal(1, "bench did not finish");
    end

endmodule
