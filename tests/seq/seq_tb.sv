`timescale 1ns / 1ps

// stimulus changes 0.3 ns after a whole nanosecond and CLK edges fall on multiples of 25 ns, while
// the rail moves at 0.5 ns and the invariants are sampled at 0.7 ns, so no two share a time step
`define WAIT_UNTIL(condition, limit_ns, found) \
    begin \
        found = 0; \
        for (int wait_ns = 0; wait_ns < (limit_ns); wait_ns++) begin \
            if (condition) begin \
                found = 1; \
                break; \
            end \
            #1; \
        end \
        if (condition) found = 1; \
    end

module seq_tb;

    logic CLK = 0;
    logic PD = 0;
    logic RST_N = 0;
    logic REQUEST = 1;
    logic CLK2, READY, SYNC, TAKEN;
    logic STOP, ISO, SLEEP, RDY;
    int rail;

    seq dut (
        .CLK2(CLK2), .PD(PD), .RST_N(RST_N), .READY(READY), .SYNC(SYNC),
        .STOP(STOP), .ISO(ISO), .SLEEP(SLEEP), .RDY(RDY)
    );

    core model (
        .CLK(CLK), .STOP(STOP), .ISO(ISO), .SLEEP(SLEEP), .REQUEST(REQUEST),
        .CLK2(CLK2), .READY(READY), .SYNC(SYNC), .TAKEN(TAKEN), .rail(rail)
    );

    always #25 CLK = ~CLK;

    int failures = 0;
    int checks = 0;
    bit monitor = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // event times
    realtime t_stop = -1, t_iso = -1, t_sleep = -1, t_ready = -1;
    realtime t_stop_fall = -1, t_iso_fall = -1, t_sleep_fall = -1, t_rdy_fall = -1;
    realtime t_taken = -1;
    int taken_count = 0;
    int clk2_edges = 0;
    int pd_at_clk2 = 0;

    always @(posedge STOP) t_stop = $realtime;
    always @(posedge ISO) t_iso = $realtime;
    always @(posedge SLEEP) t_sleep = $realtime;
    always @(posedge READY) t_ready = $realtime;
    always @(negedge STOP) t_stop_fall = $realtime;
    always @(negedge ISO) t_iso_fall = $realtime;
    always @(negedge SLEEP) t_sleep_fall = $realtime;
    always @(negedge RDY) t_rdy_fall = $realtime;
    always @(posedge CLK2) begin
        clk2_edges++;
        if (PD)
            pd_at_clk2++;
    end

    // host rule at every CLK rise
    bit reset_fell = 0;
    always @(negedge RST_N) reset_fell = 1;

    always @(posedge CLK) begin
        bit rdy_at_rise;
        bit iso_at_rise;
        bit first_after_reset;
        rdy_at_rise = RDY;
        iso_at_rise = ISO;
        first_after_reset = reset_fell;
        reset_fell = 0;
        #0.2;
        if (monitor) begin
            // RST_N is asynchronous, so the first rise after its fall may still take an access
            if (!first_after_reset)
                check(TAKEN == rdy_at_rise, $sformatf("access taken %0d at a rise with RDY %0d", TAKEN, rdy_at_rise));
            check(!(TAKEN && iso_at_rise), "access taken with ISO high");
        end
        if (TAKEN) begin
            taken_count++;
            t_taken = $realtime - 0.2;
        end
    end

    // invariants
    initial begin
        #0.7;
        forever begin
            if (monitor) begin
                check(READY || ISO, "ISO low while READY is low");
                check(!SLEEP || ISO, "SLEEP high while ISO is low");
                check(!(ISO && READY) || STOP, "ISO high while READY and not STOP");
                check(RST_N || !RDY, "RDY high while RST_N is low");
                check(PD || !SLEEP, "SLEEP high while PD is low");
                check(!TAKEN || !ISO, "ISO high during an access");
            end
            #1;
        end
    end

    task automatic wake(input realtime since, input int limit_ns, input string what);
        bit found;
        `WAIT_UNTIL(t_taken > since && RDY, limit_ns, found)
        check(found, $sformatf("%s: no access taken within %0d ns", what, limit_ns));
    endtask

    task automatic running(input string what);
        bit found;
        PD = 0;
        `WAIT_UNTIL(RDY && t_taken > $realtime - 60, 2000, found)
        check(found, $sformatf("%s: macro not running at the start", what));
    endtask

    task automatic down(input string what);
        bit found;
        PD = 1;
        `WAIT_UNTIL(SLEEP, 1200, found)
        check(found, $sformatf("%s: SLEEP never rose", what));
        `WAIT_UNTIL(rail == 0, 1500, found)
        check(found, $sformatf("%s: rail never discharged", what));
    endtask

    task automatic entry_and_exit;
        bit found;
        realtime start, released;
        int edges, count;
        running("entry");
        start = $realtime;
        PD = 1;
        `WAIT_UNTIL(SLEEP, 1200, found)
        check(found, "entry: SLEEP never rose");
        check(t_stop > start && t_iso > t_stop && t_sleep > t_iso, "entry: STOP, ISO and SLEEP out of order");
        check(t_iso - t_stop > 199 && t_iso - t_stop < 201, "entry: ISO not one CLK2 period after STOP");
        check(t_sleep - t_iso > 199 && t_sleep - t_iso < 201, "entry: SLEEP not one CLK2 period after ISO");
        check(t_rdy_fall > start && t_rdy_fall <= t_stop + 51, "entry: RDY did not fall within a CLK period of STOP");
        check(t_taken < t_iso, "entry: access taken after ISO rose");
        `WAIT_UNTIL(rail == 0, 1500, found)
        check(found, "entry: rail never discharged");
        edges = clk2_edges;
        count = taken_count;
        #500;
        check(clk2_edges == edges, "entry: CLK2 runs while down");
        check(taken_count == count, "entry: access taken while down");
        check(!READY && ISO && SLEEP && !RDY, "entry: outputs while down");

        released = $realtime;
        PD = 0;
        wake(released, 400, "exit");
        check(t_sleep_fall >= released && t_sleep_fall < released + 1, "exit: SLEEP did not fall with PD");
        check(t_ready > t_sleep_fall, "exit: READY before SLEEP fell");
        check(t_iso_fall >= t_ready, "exit: ISO released before READY");
        check(t_taken > t_iso_fall, "exit: access taken before ISO fell");
        check(t_taken - released <= 200, $sformatf("exit: access taken %0.1f ns after PD fell", t_taken - released));
        $display("wake-up, PD fall to the first access taken: %0.1f ns", t_taken - released);
    endtask

    // every PD pulse ends in a wake-up
    task automatic pulse_sweep;
        realtime start, released;
        int reached_stop = 0, reached_iso = 0, reached_sleep = 0, reached_down = 0;
        int pulses = 0;
        for (int length = 2; length <= 3000; length += 7) begin
            pulses++;
            running($sformatf("PD pulse of %0d ns", length));
            start = $realtime;
            PD = 1;
            #(length);
            if (t_stop > start) reached_stop++;
            if (t_iso > start) reached_iso++;
            if (t_sleep > start) reached_sleep++;
            if (t_sleep > start && rail < 500) reached_down++;
            released = $realtime;
            PD = 0;
            wake(released, 400, $sformatf("PD pulse of %0d ns", length));
            check(!STOP && !ISO && !SLEEP, $sformatf("PD pulse of %0d ns: blocking output left high", length));
            #37;
        end
        check(reached_stop > 0 && reached_iso > 0 && reached_sleep > 0 && reached_down > 0,
              "PD pulse sweep: some entry step never reached");
        $display("PD pulse sweep: %0d pulses, %0d reached STOP, %0d ISO, %0d SLEEP, %0d a stopped CLK2",
                 pulses, reached_stop, reached_iso, reached_sleep, reached_down);
    endtask

    // second PD rise after a wake-up, swept over the low time
    task automatic gap_sweep;
        bit found;
        realtime released;
        for (int gap = 1; gap <= 800; gap += 13) begin
            running($sformatf("PD low for %0d ns", gap));
            down($sformatf("PD low for %0d ns", gap));
            PD = 0;
            #(gap);
            PD = 1;
            `WAIT_UNTIL(SLEEP && rail < 500, 6000, found)
            check(found, $sformatf("PD low for %0d ns: second entry not completed", gap));
            released = $realtime;
            PD = 0;
            wake(released, 400, $sformatf("PD low for %0d ns", gap));
        end
    endtask

    // PD falls in the middle of entry
    task automatic aborted;
        bit found;
        realtime start, released;

        running("abort after STOP");
        start = $realtime;
        PD = 1;
        `WAIT_UNTIL(STOP, 600, found)
        check(found, "abort after STOP: STOP never rose");
        #60;
        released = $realtime;
        PD = 0;
        #1;
        check(!STOP, "abort after STOP: STOP still high");
        wake(released, 200, "abort after STOP");
        check(t_iso < start && t_sleep < start, "abort after STOP: ISO or SLEEP rose");

        running("abort after ISO");
        start = $realtime;
        PD = 1;
        `WAIT_UNTIL(ISO, 600, found)
        check(found && !SLEEP, "abort after ISO: ISO never rose ahead of SLEEP");
        #60;
        released = $realtime;
        PD = 0;
        #1;
        check(!ISO && !STOP, "abort after ISO: ISO or STOP still high");
        wake(released, 200, "abort after ISO");
        check(t_sleep < start, "abort after ISO: SLEEP rose");

        running("abort after SLEEP");
        PD = 1;
        `WAIT_UNTIL(SLEEP, 800, found)
        check(found, "abort after SLEEP: SLEEP never rose");
        #5;
        released = $realtime;
        PD = 0;
        #1;
        check(!SLEEP && ISO == !READY, "abort after SLEEP: SLEEP still high or ISO not following READY");
        wake(released, 400, "abort after SLEEP");

        running("abort while discharging");
        PD = 1;
        `WAIT_UNTIL(SLEEP && rail < 700, 1600, found)
        check(found, "abort while discharging: rail never fell");
        released = $realtime;
        PD = 0;
        wake(released, 400, "abort while discharging");
    endtask

    // 5 ns PD pulses placed around a CLK2 rise
    task automatic short_pulses;
        realtime start;
        int count;
        int spanned = 0;
        int phases[] = '{-8, -6, -5, -4, -3, -2, -1, 0, 1, 3, 40, 100};
        foreach (phases[index]) begin
            running($sformatf("5 ns PD pulse at %0d ns", phases[index]));
            @(posedge CLK2);
            #(198 + phases[index]);
            #0.3;
            start = $realtime;
            count = pd_at_clk2;
            PD = 1;
            #5;
            PD = 0;
            if (pd_at_clk2 > count)
                spanned++;
            #600;
            check(t_stop < start && t_rdy_fall < start,
                  $sformatf("5 ns PD pulse at %0d ns: STOP rose or RDY fell", phases[index]));
            check(RDY && t_taken > $realtime - 51, $sformatf("5 ns PD pulse at %0d ns: not running", phases[index]));
        end
        check(spanned > 0, "5 ns PD pulses: none spanned a CLK2 rise");
        $display("5 ns PD pulses: %0d pulses, %0d across a CLK2 rise", phases.size(), spanned);
    endtask

    // reset in every state, with PD low or high afterwards
    task automatic reset_states;
        bit found;
        realtime released;
        string states[] = '{"running", "stop", "iso", "sleep", "down", "charging", "ready"};
        foreach (states[index]) begin
            for (int pd_after = 0; pd_after < 2; pd_after++) begin
                string what = $sformatf("reset in %s, PD %0d after", states[index], pd_after);
                running(what);
                case (states[index])
                    "stop": begin
                        PD = 1;
                        `WAIT_UNTIL(STOP && !ISO, 600, found)
                    end
                    "iso": begin
                        PD = 1;
                        `WAIT_UNTIL(ISO && !SLEEP, 800, found)
                    end
                    "sleep": begin
                        PD = 1;
                        `WAIT_UNTIL(SLEEP, 800, found)
                        #20;
                        found = found && rail >= 500;
                    end
                    "down": begin
                        down(what);
                        found = rail == 0;
                    end
                    "charging": begin
                        down(what);
                        PD = 0;
                        #10;
                        found = rail > 0 && !READY;
                    end
                    "ready": begin
                        down(what);
                        PD = 0;
                        `WAIT_UNTIL(READY, 200, found)
                        found = found && !SYNC;
                    end
                    default: found = 1;
                endcase
                check(found, $sformatf("%s: state not reached", what));

                RST_N = 0;
                #1;
                check(!RDY && !SLEEP && STOP && ISO == !READY, $sformatf("%s: outputs in reset", what));
                #50;
                PD = pd_after[0];
                #200;
                check(!RDY && !SLEEP && STOP && !SYNC && ISO == !READY, $sformatf("%s: outputs late in reset", what));
                released = $realtime;
                RST_N = 1;
                if (pd_after != 0) begin
                    `WAIT_UNTIL(SLEEP, 3000, found)
                    check(found && t_stop > released + 100, $sformatf("%s: entry did not restart", what));
                    released = $realtime;
                    PD = 0;
                end
                wake(released, 400, what);
            end
        end
    endtask

    initial begin
        #100.3;
        RST_N = 1;
        running("first wake-up");
        monitor = 1;
        entry_and_exit();
        pulse_sweep();
        gap_sweep();
        aborted();
        short_pulses();
        reset_states();
        monitor = 0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #10ms;
        $display("seqbench: time limit reached");
        $fatal(1);
    end

endmodule
