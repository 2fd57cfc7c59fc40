module seq (
    input  logic CLK2,
    input  logic PD,
    input  logic RST_N,
    input  logic READY,
    input  logic RDYS,
    output logic STOP,
    output logic ISO,
    output logic SLEEP,
    output logic RDY
);

    // entry steps: sync, stop, iso, sleep
    logic [3:0] step;
    logic clock;
    logic clear_n;

    // CLK2 comes from VDDP and stops once SLEEP has discharged it
    assign clock = CLK2 & ~SLEEP;

    // a PD fall clears every step, so the next PD rise restarts at the first one
    assign clear_n = PD & RST_N;

    always_ff @(posedge clock or negedge clear_n)
        if (!clear_n)
            step <= '0;
        else
            step <= {step[2:0], 1'b1};

    // blocking outputs
    assign STOP = PD & step[1];
    assign ISO = (PD & step[2]) | ~READY;
    assign SLEEP = PD & step[3];

    assign RDY = RDYS & ~ISO;

endmodule
