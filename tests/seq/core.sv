`timescale 1ns / 1ps

// the rail is kept in tenths of a percent of VDD and moves once a nanosecond, half a nanosecond
// away from every CLK edge, so that no rail event shares a time step with a CLK rise
module core #(
    parameter int CHARGE_RATE = 25,
    parameter int DISCHARGE_RATE = 3
) (
    input  logic CLK,
    input  logic STOP,
    input  logic ISO,
    input  logic SLEEP,
    input  logic REQUEST,
    output logic CLK2,
    output logic READY,
    output logic SYNC,
    output logic TAKEN,
    output int   rail
);

    localparam int FULL = 1000;
    localparam int ALIVE = 500;
    localparam int DETECT = 950;

    logic [1:0] divider;
    logic [1:0] next_divider;
    logic next_sync;

    initial begin
        rail = 0;
        READY = 0;
        CLK2 = 0;
        divider = 0;
        SYNC = 0;
        TAKEN = 0;
    end

    // header and rail detector
    initial begin
        #0.5;
        forever begin
            if (SLEEP)
                rail = (rail > DISCHARGE_RATE) ? rail - DISCHARGE_RATE : 0;
            else
                rail = (rail < FULL - CHARGE_RATE) ? rail + CHARGE_RATE : FULL;
            if (SLEEP)
                READY = 0;
            else if (rail >= DETECT)
                READY = 1;
            if (!READY)
                SYNC = 0;
            if (rail < ALIVE) begin
                divider = 0;
                CLK2 = 0;
                SYNC = 0;
            end
            #1;
        end
    end

    // ctrl at CLK rise, with 1 ns from clock to output; CLK2 is CLK/4
    always @(posedge CLK) begin
        TAKEN = REQUEST && SYNC && rail >= ALIVE;
        next_divider = divider + 1;
        next_sync = READY & ~STOP;
        if (rail >= ALIVE) begin
            #1;
            if (rail >= ALIVE) begin
                divider = next_divider;
                CLK2 = divider[1];
                SYNC = next_sync & READY;
            end
        end
    end

endmodule
