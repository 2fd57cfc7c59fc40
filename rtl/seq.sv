module seq (
    input  logic CLK2,
    input  logic PD,
    input  logic RST_N,
    input  logic READY,
    input  logic SYNC,
    output logic STOP,
    output logic ISO,
    output logic SLEEP,
    output logic RDY
);

    // entry steps: sync, stop, iso, sleep
    logic [3:0] step;
    logic clear_n;

    // a PD fall clears every step, so the next PD rise restarts at the first one
    assign clear_n = PD & RST_N;

    // CLK2 is not gated by SLEEP. It runs on, with falling swing, until SLEEP has discharged VDDP,
    // but by then every step holds 1 and takes 1, so those edges change nothing.
    always_ff @(posedge CLK2 or negedge clear_n)
        if (!clear_n)
            step <= '0;
        else
            step <= {step[2:0], 1'b1};

    // blocking outputs
    // STOP is also raised by reset, so ctrl stops taking accesses while RDY is held low
    assign STOP = (PD & step[1]) | ~RST_N;
    assign ISO = (PD & step[2]) | ~READY;
    assign SLEEP = PD & step[3];

    // SYNC is the synchronised READY that ctrl takes accesses on, so RDY high at a CLK rise means
    // that rise takes the access
    assign RDY = SYNC & ~ISO & RST_N;

endmodule
