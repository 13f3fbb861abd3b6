`timescale 1ns / 1ps

module wake_sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP_REQ,
    input  logic REQ,
    input  logic RETAIN,
    output logic SLEEP,
    output logic ISO,
    output logic RET,
    output logic READY,
    output logic CS
);

    // power-on state: header on, periphery isolated, no cycle
    logic power_on;

    // every output is a register, so no glitch reaches the header or the clamps
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            power_on <= 1'b1;
            SLEEP <= 1'b0;
            ISO <= 1'b1;
            READY <= 1'b0;
        end else if (power_on) begin
            // one whole period of VDDP on before isolation can end
            power_on <= 1'b0;
        end else begin
            case ({SLEEP, ISO, READY})
                // active
                3'b001: READY <= !SLEEP_REQ;

                // drain: READY fell an edge ago, so no cycle is in flight when ISO rises
                3'b000: begin
                    ISO <= SLEEP_REQ;
                    READY <= !SLEEP_REQ;
                end

                // isolated, header on
                3'b010: begin
                    SLEEP <= SLEEP_REQ;
                    ISO <= SLEEP_REQ;
                    READY <= !SLEEP_REQ;
                end

                // asleep: the header turns on an edge before isolation ends
                3'b110: SLEEP <= SLEEP_REQ;

                default: begin
                    SLEEP <= 1'b0;
                    ISO <= 1'b1;
                    READY <= 1'b0;
                end
            endcase
        end
    end

    // retention: footers off from the edge after SLEEP rises until the edge where it falls, so
    // VSSA is back at VSS a period before ISO falls; RETAIN is static
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            RET <= 1'b0;
        else
            RET <= RETAIN && SLEEP && ISO && !READY && SLEEP_REQ;
    end

    // a request waits for an edge at which READY is high
    assign CS = REQ & READY;

endmodule
