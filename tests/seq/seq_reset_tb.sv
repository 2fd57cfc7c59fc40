`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int CASES = 24;

    logic RST_N = 1;
    logic toggle = 0;
    logic [CASES-1:0] stop, iso, sleep, rdy;

    always #50 toggle = ~toggle;

    // every case holds PD, READY and SYNC at one level each, and CLK2 low, high or running
    for (genvar index = 0; index < CASES; index++) begin : cases
        logic clk2;
        assign clk2 = (index / 8 == 0) ? 1'b0 : (index / 8 == 1) ? 1'b1 : toggle;
        seq dut (
            .CLK2(clk2), .PD(index[0]), .RST_N(RST_N), .READY(index[1]), .SYNC(index[2]),
            .STOP(stop[index]), .ISO(iso[index]), .SLEEP(sleep[index]), .RDY(rdy[index])
        );
    end

    function automatic int count_unknown();
        count_unknown = 0;
        for (int index = 0; index < CASES; index++)
            count_unknown += $isunknown(stop[index]) + $isunknown(iso[index])
                     + $isunknown(sleep[index]) + $isunknown(rdy[index]);
    endfunction

    int at_start;
    int after_reset = 0;

    initial begin
        #10;
        at_start = count_unknown();

        RST_N = 0;
        #1;
        after_reset += count_unknown();
        #200;
        after_reset += count_unknown();

        RST_N = 1;
        #1;
        after_reset += count_unknown();
        repeat (8) begin
            #25;
            after_reset += count_unknown();
        end

        $display("unknown outputs before reset: %0d", at_start);
        // the start state must hold unknowns, or the test shows nothing
        if (at_start == 0) begin
            $display("no output was unknown before reset");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", after_reset);
        $finish;
    end

endmodule
